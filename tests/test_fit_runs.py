import json
import os
import subprocess
import sys
from pathlib import Path

from mamlog.fit import runs

ROOT = Path(__file__).resolve().parents[1]

# one process of the race: it reports ready, takes its decks on stdin and prints the rows it got back
RACER = """
import json, sys
from mamlog.fit import runs
print("ready", flush=True)
decks = json.loads(sys.stdin.readline())
rows = runs.run_all([runs.Job(name, deck, 1) for name, deck in decks.items()], sys.argv[1], 2)
print(json.dumps(rows))
"""


def divider(value):
    return "\n".join([
        "resistor divider for the run folder tests",
        f"V1 in 0 dc {value}",
        "R1 in out 1k",
        "R2 out 0 1k",
        ".control",
        "set num_threads=1",
        "op",
        f"echo {runs.TAG} {value} $&v(out)",
        ".endc",
        ".end",
    ]) + "\n"


# RUN FOLDERS

def test_two_calls_use_run_folders_of_their_own(tmp_path, monkeypatch):
    places = []
    run_one = runs.run_one

    def spy(job, place):
        places.append(place)
        return run_one(job, place)

    monkeypatch.setattr(runs, "run_one", spy)
    for value in (1, 2):
        rows = runs.run_all([runs.Job("divider", divider(value), 1)], tmp_path)
        assert rows == {"divider": [[value, value / 2]]}
    assert len(places) == 2
    assert places[0] != places[1]


def test_two_processes_at_once_get_their_own_rows(tmp_path):
    folder = tmp_path / "runs"
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    names = [f"divider{index}" for index in range(4)]
    for race in range(3):
        racers = [subprocess.Popen([sys.executable, "-c", RACER, str(folder)], cwd=ROOT, env=environment,
                                   stdin=subprocess.PIPE, stdout=subprocess.PIPE, text=True)
                  for _ in range(2)]
        for racer in racers:
            assert racer.stdout.readline() == "ready\n"

        # both are released together, with decks of the same names and different values
        expected = []
        for offset, racer in zip((1, 11), racers):
            values = {name: offset + index for index, name in enumerate(names)}
            racer.stdin.write(json.dumps({name: divider(value) for name, value in values.items()}) + "\n")
            racer.stdin.flush()
            expected.append({name: [[value, value / 2]] for name, value in values.items()})
        for racer in racers:
            racer.stdin.close()

        for racer, rows in zip(racers, expected):
            output = racer.stdout.read()
            assert racer.wait() == 0, f"race {race}"
            assert json.loads(output) == rows, f"race {race}"
