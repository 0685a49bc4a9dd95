import json
import os
import re
import shlex
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

import spice_run
from mamlog.fit import runs

ROOT = Path(__file__).resolve().parents[1]
NGSPICE = shutil.which("ngspice")  # the real one, looked up before any test changes PATH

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


def wrapper(folder, body):
    """An executable named ngspice in folder, placed first on PATH by the caller."""
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\n" + body + "\n")
    script.chmod(0o755)
    return script


# RUN FOLDERS

@pytest.fixture
def places(monkeypatch):
    """The run folder of every deck that run_all runs, in order."""
    found = []
    run_one = runs.run_one

    def spy(job, place):
        found.append(place)
        return run_one(job, place)

    monkeypatch.setattr(runs, "run_one", spy)
    return found


def test_two_calls_use_run_folders_of_their_own(tmp_path, places):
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


# NGSPICE OF PATH

def test_run_all_runs_the_ngspice_of_path(tmp_path, monkeypatch):
    calls = tmp_path / "calls"
    wrapper(tmp_path / "bin", f'echo "$@" >> {shlex.quote(str(calls))}\nexec {shlex.quote(NGSPICE)} "$@"')
    monkeypatch.setenv("PATH", f"{tmp_path / 'bin'}{os.pathsep}{os.environ['PATH']}")
    assert runs.run_all([runs.Job("divider", divider(3), 1)], tmp_path / "runs") == {"divider": [[3, 1.5]]}
    assert calls.is_file() and "divider.spice" in calls.read_text()


def test_spice_run_runs_the_ngspice_of_path(tmp_path, monkeypatch):
    calls = tmp_path / "calls"
    wrapper(tmp_path / "bin", f'echo "$@" >> {shlex.quote(str(calls))}\nexec {shlex.quote(NGSPICE)} "$@"')
    monkeypatch.setenv("PATH", f"{tmp_path / 'bin'}{os.pathsep}{os.environ['PATH']}")
    spice_run.prepare(tmp_path / "direct", divider(3))
    assert spice_run.run(tmp_path / "direct").returncode == 0
    assert calls.is_file() and spice_run.DECK in calls.read_text()


def test_no_ngspice_on_path_fails_before_any_run(tmp_path, monkeypatch):
    places = []
    monkeypatch.setattr(runs, "run_one", lambda job, place: places.append(place))
    (tmp_path / "empty").mkdir()
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(runs.RunError, match="ngspice is not on PATH"):
        runs.run_all([runs.Job("divider", divider(3), 1)], tmp_path / "runs")
    assert places == []
    spice_run.prepare(tmp_path / "direct", divider(3))
    with pytest.raises(spice_run.SpiceRunError, match="ngspice is not on PATH"):
        spice_run.run(tmp_path / "direct")


def test_failed_run_names_the_executable_and_its_log(tmp_path):
    job = runs.Job("broken", (spice_run.CASES / "fit" / "broken.spice").read_text(), 1)
    with pytest.raises(runs.RunError) as caught:
        runs.run_all([job], tmp_path)
    message = str(caught.value)
    assert NGSPICE in message
    assert Path(re.search(r"see (\S+)", message).group(1)).is_file()


def test_version_line_and_its_failure(tmp_path):
    assert runs.version(NGSPICE).startswith("ngspice-")
    silent = wrapper(tmp_path / "bin", "exit 0")
    with pytest.raises(runs.RunError, match="without a version line"):
        runs.version(str(silent))


# WRDATA FILES

def test_a_short_or_garbled_wrdata_file_of_a_run_fails(tmp_path):
    job = runs.Job("sweep", "", 0, ("sweep.txt",))
    path = tmp_path / "sweep.txt"
    for text, message in (("v-sweep current\n0.1 1e-3\n", "fewer than 2 rows"),
                          ("v-sweep current\n0.1 1e-3\n0.2 nan\n", "line 3 is unparsed"),
                          ("v-sweep current\n0.1 1e-3\n0.2\n", "line 3: 1 columns, expected 2")):
        path.write_text(text)
        with pytest.raises(runs.RunError, match=rf"sweep: sweep.txt .*{message}.*; see "):
            runs.table(path, job, tmp_path / "sweep.log", NGSPICE)
    path.write_text("v-sweep current\n0.1 1e-3\n0.2 2e-3\n")
    assert runs.table(path, job, tmp_path / "sweep.log", NGSPICE) == {"v-sweep": [0.1, 0.2], "current": [1e-3, 2e-3]}
    with pytest.raises(runs.RunError, match="ngspice wrote no missing.txt"):
        runs.table(tmp_path / "missing.txt", job, tmp_path / "sweep.log", NGSPICE)


def test_the_console_log_stays_in_the_run_folder(tmp_path, monkeypatch, places):
    elsewhere = tmp_path / "elsewhere"
    elsewhere.mkdir()
    monkeypatch.chdir(elsewhere)
    rows = runs.run_all([runs.Job("divider", divider(1.0), 1)], tmp_path / "runs", 1)
    assert rows["divider"] == [[1.0, 0.5]]
    assert list(elsewhere.iterdir()) == []
    console = places[0] / "divider.exe.log"
    assert console.is_file() and "ngspice" in console.read_text().lower()
