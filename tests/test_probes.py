import re
import tomllib

import pytest

import spice_run
from spice_run import SpiceRunError

PROBES = spice_run.CASES / "probes"


def at_temperature(text, celsius):
    lines = text.splitlines()
    found = [index for index, line in enumerate(lines) if line.lower().startswith(".temp")]
    if len(found) != 1:
        raise SpiceRunError(f"{len(found)} .temp lines in the deck, expected one")
    lines[found[0]] = f".temp {celsius:g}"
    return "\n".join(lines) + "\n"


def tran_stop(text):
    lines = [line.split() for line in text.splitlines() if re.match(r"\s*\.?tran\s", line, re.IGNORECASE)]
    if len(lines) != 1 or len(lines[0]) < 3:
        raise SpiceRunError(f"{len(lines)} tran lines with a stop time in the deck, expected one")
    return spice_run.number(lines[0][2])


def run_at(tmp_path, text, temperatures):
    """One run of the deck at each temperature, each in its own folder."""
    runs = {}
    for celsius in sorted(temperatures):
        folder = tmp_path / f"{celsius:g}C"
        spice_run.prepare(folder, at_temperature(text, celsius))
        runs[celsius] = spice_run.run(folder)
        stopped = [line.strip() for line in runs[celsius].log.splitlines() if "Timestep too small" in line]
        print(f"{celsius:g} C: exit {runs[celsius].returncode}, {stopped[0] if stopped else 'ran to the end'}")
    return runs


# SVARICAP

def test_svaricap_stops_when_hot(tmp_path):
    text = (PROBES / "svaricap_hot.spice").read_text()
    outcome = tomllib.loads((PROBES / "svaricap_hot.toml").read_text())
    stop = tran_stop(text)
    assert "dsubw" in outcome["message"]

    runs = run_at(tmp_path, text, outcome["finish"] + outcome["stop"])

    for celsius in outcome["finish"]:
        result = runs[celsius]
        assert result.returncode == 0, f"{celsius:g} C: ngspice exited {result.returncode}"
        assert outcome["message"] not in result.log, f"{celsius:g} C stopped"
        last_time = spice_run.values(result.log, ["last_time"])["last_time"]
        assert last_time == pytest.approx(stop, rel=1e-9), f"{celsius:g} C ended at {last_time:g} s"

    for celsius in outcome["stop"]:
        result = runs[celsius]
        assert outcome["message"] in result.log, f"{celsius:g} C did not stop on dsubw"
        assert not re.search(r"^\s*last_time\s*=", result.log, re.MULTILINE), f"{celsius:g} C ran on"


# LV RF CARD

def test_lv_rf_card_stops_when_cold(tmp_path):
    text = (PROBES / "lv_rf_cold.spice").read_text()
    outcome = tomllib.loads((PROBES / "lv_rf_cold.toml").read_text())
    stop = tran_stop(text)
    assert "rfmode=1" in text
    assert "com" in outcome["message"]

    runs = run_at(tmp_path, text, outcome["finish"] + outcome["stop"])

    for celsius in outcome["finish"]:
        result = runs[celsius]
        assert result.returncode == 0, f"{celsius:g} C: ngspice exited {result.returncode}"
        assert "Timestep too small" not in result.log, f"{celsius:g} C stopped"
        last_time = spice_run.values(result.log, ["last_time"])["last_time"]
        assert last_time == pytest.approx(stop, rel=1e-9), f"{celsius:g} C ended at {last_time:g} s"

    # The control block goes on after the stop, so last_time is printed and falls short.
    for celsius in outcome["stop"]:
        result = runs[celsius]
        stopped = [line for line in result.log.splitlines() if "Timestep too small" in line]
        assert any(line.rstrip().endswith(outcome["message"]) for line in stopped), f"{celsius:g} C did not stop on com"
        last_time = spice_run.values(result.log, ["last_time"])["last_time"]
        assert last_time < stop * (1 - 1e-9), f"{celsius:g} C ran on to {last_time:g} s"


# FAILURE PATHS

def test_missing_kit_fails(tmp_path):
    with pytest.raises(SpiceRunError, match="kit nokit not found"):
        spice_run.prepare(tmp_path, "title\n.end\n", kit="nokit")


def test_missing_kit_root_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nothing"))
    with pytest.raises(SpiceRunError, match="not found"):
        spice_run.spice_init()


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    spice_run.prepare(tmp_path, "title\n.end\n")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SpiceRunError, match="ngspice is not on PATH"):
        spice_run.run(tmp_path)


def test_run_folder_without_spiceinit_fails(tmp_path):
    (tmp_path / spice_run.DECK).write_text("title\n.end\n")
    with pytest.raises(SpiceRunError, match="no .spiceinit"):
        spice_run.run(tmp_path)


def test_garbled_output_fails():
    with pytest.raises(SpiceRunError, match="no line"):
        spice_run.values("No. of Data Rows : 1\n", ["last_time"])
    with pytest.raises(SpiceRunError, match="unparsed"):
        spice_run.values("last_time = 1.0e-09,0.0e+00\n", ["last_time"])
    with pytest.raises(SpiceRunError, match="unparsed"):
        spice_run.values("last_time = \n", ["last_time"])
    with pytest.raises(SpiceRunError, match="2 lines"):
        spice_run.values("last_time = 1e-9\nlast_time = 2e-9\n", ["last_time"])


def test_spice_numbers():
    assert spice_run.number("10p") == pytest.approx(1e-11)
    assert spice_run.number("1n") == pytest.approx(1e-9)
    assert spice_run.number("2.5meg") == pytest.approx(2.5e6)
    assert spice_run.number("1e-9") == pytest.approx(1e-9)
    for garbled in ("n1", "", "1.0.0", "5p3"):
        with pytest.raises(SpiceRunError, match="not a number"):
            spice_run.number(garbled)


def test_deck_without_temperature_fails():
    with pytest.raises(SpiceRunError, match="0 .temp lines"):
        at_temperature("title\ntran 10p 1n\n.end\n", 60)


def test_deck_without_tran_stop_fails():
    with pytest.raises(SpiceRunError, match="0 tran lines"):
        tran_stop("title\n.temp 27\n.end\n")
    with pytest.raises(SpiceRunError, match="1 tran lines"):
        tran_stop("title\ntran 10p\n.end\n")
