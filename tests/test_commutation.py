import math
import re
from dataclasses import astuple
from pathlib import Path

import numpy as np
import pytest

from mamlog import commutation, conversion
from mamlog.cli import main
from mamlog.commutation import CommutationError
from mamlog.conversion import (COLLECTOR, COPY, IF_NODES, LOAD_COPY, PINS, PORT, STEP, TANK, ConversionError,
                               Settling, Start)
from mamlog.design import load
from mamlog.fit.monomial import RangeError
from mamlog.fit.runs import corners, wrdata

ROOT = Path(__file__).resolve().parents[1]
TABLE = ROOT / "models" / "commutation.toml"
BASE = ROOT / "designs" / "hand.toml"
BEGIN = conversion.BEGIN
END = conversion.BEGIN + conversion.WINDOW
LO = 2.4416e9  # Hz


# SYNTHETIC RECORDS

def record(f_lo=LO, f_rf=LO + conversion.IF, k=0.5, r_load=300.0, collector=25e-6, port=3e-4, pins=8e-3,
           begin=BEGIN, end=END, step=STEP, swing=1.4):
    """A conversion run's columns with a known factor, the LO's own lines and ripple, an offset and a slope."""
    time = begin + step * np.arange(round((end - begin) / step) + 1)
    f_if = f_rf - f_lo

    def tone(hertz, amplitude, phase=0.0):
        return amplitude * np.sin(2 * math.pi * hertz * time + phase)

    slope = 2e-4 * (time - begin) / (end - begin)
    return {
        "time": time,
        TANK: tone(f_lo, swing, 0.3),
        COLLECTOR: 2.4e-3 + tone(f_rf, collector, 0.7) + tone(2 * f_lo, 3e-4) + tone(f_lo, 2e-5, 1.0),
        IF_NODES: (1e-3 + slope + tone(f_if, k * collector * r_load, 1.1) + tone(f_lo, 5e-2)
                   + tone(3 * f_lo, 1.5e-2, 0.5)),
        PINS: -2e-3 + slope + tone(f_if, pins, 1.2) + tone(f_lo, 2.5e-3) + tone(3 * f_lo, 1e-4),
        PORT: tone(f_rf, port) + tone(f_lo, 1e-5, 0.4),
        LOAD_COPY: np.full_like(time, -COPY / r_load),
    }


def test_a_known_factor_and_gain():
    found = conversion.measure(record(), LO + conversion.IF)
    assert found.k == pytest.approx(0.5, rel=1e-4)
    assert found.f_lo == pytest.approx(LO, rel=1e-7)
    assert found.f_if == pytest.approx(conversion.IF, abs=2e3)
    assert found.gain_db == pytest.approx(20 * math.log10(8e-3 / 3e-4), abs=0.01)
    assert found.collector == pytest.approx(25e-6, rel=1e-3)
    assert found.port == pytest.approx(3e-4, rel=1e-3)
    assert found.r_load == pytest.approx(300.0, rel=1e-9)
    assert abs(found.lo_drift) < 2e3


def test_an_lo_off_its_place_gives_its_own_if():
    rf = LO + conversion.IF
    found = conversion.measure(record(f_lo=LO - 0.3e6, f_rf=rf), rf)
    assert found.f_lo == pytest.approx(LO - 0.3e6, rel=1e-7)
    assert found.f_if == pytest.approx(conversion.IF + 0.3e6, abs=2e3)
    assert found.k == pytest.approx(0.5, rel=1e-3)


def test_a_drifting_lo_shows_its_drift_with_its_sign():
    rf = LO + conversion.IF
    for sign in (1, -1):
        wave = record()
        time = wave["time"]
        chirp = sign * 2e5 / (END - BEGIN)  # Hz per second, 200 kHz over the window
        wave[TANK] = 1.4 * np.sin(2 * math.pi * (LO * time + chirp * (time - BEGIN) ** 2 / 2))
        assert conversion.measure(wave, rf).lo_drift == pytest.approx(sign * 1e5, rel=0.05)


@pytest.mark.parametrize("f_if, short", [(1.55e6, True), (1.58e6, False)])
def test_the_window_must_hold_one_if_period(f_if, short):
    rf = LO + f_if
    if short:
        with pytest.raises(ConversionError, match="shorter than one IF period"):
            conversion.measure(record(f_rf=rf), rf)
    else:
        assert conversion.measure(record(f_rf=rf), rf).f_if == pytest.approx(f_if, abs=2e3)


def test_an_rf_tone_below_the_lo_fails():
    rf = LO - conversion.IF
    with pytest.raises(ConversionError, match="shorter than one IF period"):
        conversion.measure(record(f_rf=rf), rf)


@pytest.mark.parametrize("name", [TANK, COLLECTOR, IF_NODES, PINS, PORT, LOAD_COPY, "time"])
def test_a_missing_vector_fails(name):
    wave = record()
    del wave[name]
    with pytest.raises(ConversionError, match=re.escape(f"no {name} in the wave file")):
        conversion.measure(wave, LO + conversion.IF)


def test_a_run_that_stopped_early_fails():
    with pytest.raises(ConversionError, match="stopped at"):
        conversion.measure(record(end=END - 20 * STEP), LO + conversion.IF)


def test_a_window_of_too_few_points_fails():
    # 100 ps gives four points a period at 2.44 GHz, under the eight that the fit needs
    with pytest.raises(ConversionError, match="points"):
        conversion.measure(record(step=100e-12), LO + conversion.IF)


@pytest.mark.parametrize("swing, fails", [(0.09, True), (0.11, False)])
def test_a_quiet_tank_fails(swing, fails):
    if fails:
        with pytest.raises(ConversionError, match="does not oscillate"):
            conversion.measure(record(swing=swing), LO + conversion.IF)
    else:
        conversion.measure(record(swing=swing), LO + conversion.IF)


@pytest.mark.parametrize("port, fails", [(0.099, True), (0.101, False)])
def test_a_run_without_the_rf_tone_fails(port, fails):
    wave = record(port=port * conversion.available_emf())
    if fails:
        with pytest.raises(ConversionError, match="no RF tone"):
            conversion.measure(wave, LO + conversion.IF)
    else:
        conversion.measure(wave, LO + conversion.IF)


def test_a_garbled_wave_file_fails(tmp_path):
    wave = record(end=BEGIN + 10 * STEP)
    names = list(wave)
    rows = [" ".join(f"{wave[name][index]!r}" for name in names) for index in range(len(wave["time"]))]
    rows[4] = rows[4].replace(rows[4].split()[2], "garbled")
    path = tmp_path / conversion.WAVE
    path.write_text("\n".join([" ".join(names), *rows]) + "\n")
    with pytest.raises(ValueError, match="unparsed"):
        wrdata(path, least=2)


# SETTLING

def settling_record(offsets=(0.0, 0.0, 0.0), r_base=5500.0, base_current=7.8e-6, bias=0.832, swing=1.4):
    """A run without RF whose vp, vn and rf means sit offsets from their settled values."""
    time = STEP * np.arange(round(conversion.SETTLE_STOP / STEP) + 1)
    settled_rf = bias - r_base * base_current
    ripple = np.sin(2 * math.pi * LO * time)
    return {
        "time": time,
        TANK: swing * ripple,
        "xdut.vp": conversion.VVAR + offsets[0] + 0.7 * ripple,
        "xdut.vn": conversion.VVAR + offsets[1] - 0.7 * ripple,
        "rf": settled_rf + offsets[2] + 1e-4 * ripple,
        conversion.BASE: base_current + 1e-6 * ripple,
        conversion.BASE_COPY: np.full_like(time, -COPY / r_base),
    }


def test_settling_reads_each_offset():
    found = conversion.settling(settling_record((2e-3, -1e-3, 3e-4)), 0.832, 85.0)
    assert found.residuals == pytest.approx((2e-3, -1e-3, 3e-4), abs=2e-6)
    assert found.f_lo == pytest.approx(LO, rel=1e-6)
    assert found.start.vp == pytest.approx(1.2 + 2e-3, abs=1e-12)


@pytest.mark.parametrize("index", range(3))
def test_each_slow_node_must_settle_within_its_tolerance(index):
    tolerance = conversion.SETTLE_TOLERANCE[index]
    for factor, settled in ((0.99, True), (1.01, False), (-0.99, True), (-1.01, False)):
        residuals = [0.0, 0.0, 0.0]
        residuals[index] = factor * tolerance
        assert Settling(Start(1.2, 1.2, 0.79), tuple(residuals), 2.4, LO).settled == settled


def test_a_settling_run_must_start_at_zero():
    wave = settling_record()
    late = wave["time"] >= 2 * STEP
    with pytest.raises(ConversionError, match="does not start at 0 s"):
        conversion.settling({name: column[late] for name, column in wave.items()}, 0.832, 85.0)


def test_a_quiet_settling_run_fails():
    with pytest.raises(ConversionError, match="does not oscillate"):
        conversion.settling(settling_record(swing=0.05), 0.832, 85.0)


def test_newton_steps_reach_a_linear_target():
    target = np.array([1.22, 1.203, 0.7891])
    slopes = np.array([0.9, 0.9, 2.0])

    def run(values):
        values = np.array(values)
        return Settling(Start(*values), tuple(slopes * (values - target)), 2.4, LO)

    first = run((1.2, 1.2, 0.7895))
    second = run(astuple(conversion.next_start([first])))
    assert np.all(np.abs(np.array(second.residuals)) < np.abs(np.array(first.residuals)))
    third = conversion.next_start([first, second])
    assert (third.vp, third.vn, third.rf) == pytest.approx(tuple(target), abs=1e-9)


# DECKS

def test_the_decks_of_a_reference_case():
    case = commutation.references(load(BASE))[4]
    corner = corners(ROOT / "signoff" / "lmv.limits.toml")["ss_hot"]
    setting = conversion.SETTINGS["ss_hot"]
    start = Start(1.22, 1.203, 0.7891)
    text = conversion.deck(case, corner, setting, start, 6e-7, 4e-8, 2.4435e9)
    lines = text.splitlines()
    assert lines[0].startswith("lmv_core load0-cif1-series1 at ss_hot, conversion")
    assert "XRoa ifa pina 0 rppd w=1e-6 l=2.165e-6" in lines and "XRob ifb pinb 0 rppd w=1e-6 l=2.165e-6" in lines
    assert "XRl ifa ifb vss rppd w=2e-6 l=1.65e-6" in lines and "XCif ifa ifb cap_cmim w=72e-6 l=72e-6" in lines
    assert {"Cpina pina 0 2e-12", "Cpinb pinb 0 2e-12", "Rboard pina pinb 10000.0", "Cblock block rf 1e-10"} <= set(lines)
    assert "v(xdut.vp)=1.22 v(xdut.vn)=1.203 v(rf)=0.7891" in text and "set num_threads=1" in lines
    assert any(line.startswith("Vsource source 0 dc 0 sin(0 0.000632455") for line in lines)
    mos = [line for line in lines if line.startswith(("XM", "XCv"))]
    assert mos and all("rfmode=1 pre_layout=1" in line and " m=" not in line for line in mos)

    quiet = conversion.deck(case, corner, setting, Start(1.2, 1.2), 3e-8, 0.0)
    assert "Vsource source 0 dc 0" in quiet.splitlines() and "v(rf)" not in quiet


def test_a_corner_without_a_setting_is_refused():
    with pytest.raises(ConversionError, match="no bench setting"):
        conversion.setting_of("tt")


def test_cases_need_a_worker_and_names_of_their_own(tmp_path):
    cases = commutation.references(load(BASE))
    with pytest.raises(ConversionError, match="0 workers"):
        conversion.run_cases(cases[:1], tmp_path, 0)
    with pytest.raises(ConversionError, match="share a name"):
        conversion.run_cases([cases[0], cases[0]], tmp_path, 1)


def test_the_reference_set_spans_its_grid():
    cases = commutation.references(load(BASE))
    assert len(cases) == 18 and len({case.name for case in cases}) == 18
    capacitances = sorted({case.design.lmv_core.c_if.capacitance_ff for case in cases})
    assert capacitances[0] == pytest.approx(4000, rel=0.01) and capacitances[-1] == pytest.approx(7790, rel=0.01)
    assert {case.series for case in cases} == set(commutation.SERIES)
    assert all(series.width >= 0.5 for series in commutation.SERIES)


# THE TABLE

def synthetic():
    """A table fitted to points of a known monomial, spread by a known error."""
    found = []
    spread = iter([0.02, -0.03, 0.01, 0.0, -0.01, 0.04, -0.02, 0.03, 0.0, 0.01, -0.04, 0.02])
    for r_load in (250.0, 1500.0):
        for c_if in (4e-12, 7.8e-12):
            for r_series in (200.0, 630.0, 2000.0):
                k = 0.3 * (r_load / 500) ** -0.2 * (r_series / 600) ** 0.1 * (c_if / 6e-12) ** 0.05 * (1 + next(spread))
                found.append(commutation.Point(r_load, r_series, c_if, 1.11 * r_load, k, 20.0, 2.44e9, 1.9e6, 1e4))
    return commutation.fit_points(found)


def text(table=None):
    return commutation.dumps(table or synthetic(), commutation.GENERATOR + " from the runs of a test.")


def test_a_table_reads_back_equal():
    table = synthetic()
    again = commutation.loads(text(table))
    assert again.points == table.points
    assert again.monomial.exponents == table.monomial.exponents
    assert again.monomial.constant == table.monomial.constant
    assert commutation.differences(table, again) == []


@pytest.mark.parametrize("old, new, reason", [
    ("rms_error = ", "rms = ", "unknown field rms"),
    ('corner = "ss_hot"\n', "", "no corner"),
    ("constant = ", "constant = nan\nx_constant = ", "unknown field x_constant"),
    ("points = 12", "points = 11", "11"),
    ("points = 12", "points = true", "not a count"),
    ("[[point]]\nr_load = 250.0", "[[point]]\nr_load = 250.0\nnote = 1.0", "unknown field note"),
    ("[[point]]\nr_load = 250.0", "[[point]]\nr_load = \"250\"", "not a finite number"),
    ('variables = ["r_load", "r_series", "c_if"]', 'variables = ["r_load", "c_if", "r_series"]', "the variables"),
    ('units = ["ohm", "ohm", "F"]', 'units = ["ohm", "ohm", "pF"]', "the variables"),
    ("[[point]]\nr_load = 250.0", "[[point]]\nr_load = 249.0", "outside the range"),
    ("k = ", "k = 1.5\nx = ", "unknown field x"),
])
def test_a_garbled_table_is_refused(old, new, reason):
    source = text()
    assert old in source
    with pytest.raises(CommutationError, match=reason):
        commutation.loads(source.replace(old, new, 1))


def edit(source, key, value):
    """The table with the first line of key set to value."""
    lines = source.splitlines()
    index = next(number for number, line in enumerate(lines) if line.startswith(f"{key} = "))
    lines[index] = f"{key} = {value}"
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("key, value, reason", [
    ("constant", "nan", "not a finite number"),
    ("constant", "-0.3", "not above zero"),
    ("exponents", "[0.1, 0.2]", "not a list of 3"),
    ("low", "[2000.0, 200.0, 4e-12]", "range of r_load"),
    ("max_error", "0.5", "largest error"),
    ("rms_error", "0.001", "RMS error"),
    ("k", "1.0", "outside 0 to 1"),
    ("k", "0.0", "outside 0 to 1"),
    ("f_lo", "-2.44e9", "not above zero"),
    ("high", "[1500.0, 2000.0, 9e-12]", "not the points'"),
])
def test_a_field_out_of_range_is_refused(key, value, reason):
    with pytest.raises(CommutationError, match=reason):
        commutation.loads(edit(text(), key, value))


def test_a_table_without_its_first_line_or_unreadable_is_refused(tmp_path):
    with pytest.raises(CommutationError, match="first line"):
        commutation.loads(text().split("\n", 1)[1])
    with pytest.raises(CommutationError, match="not valid TOML"):
        commutation.loads(text() + "\n[[point]\n")
    with pytest.raises(CommutationError, match="cannot read"):
        commutation.load(tmp_path / "missing.toml")


def test_the_worst_point_is_the_largest_error_in_either_order():
    table = synthetic()
    for order in (table.points, table.points[::-1]):
        again = commutation.loads(text(commutation.fit_points(list(order))))
        errors = [abs(again.factor(p.r_load, p.r_series, p.c_if) / p.k - 1) for p in again.points]
        worst = again.points[int(np.argmax(errors))]
        assert again.monomial.worst == pytest.approx((worst.r_load, worst.r_series, worst.c_if))
        assert again.monomial.max_error == pytest.approx(max(errors), rel=1e-9)

    # the stated worst point must be the point of the largest error, not the one of the second largest
    errors = [abs(table.factor(p.r_load, p.r_series, p.c_if) / p.k - 1) for p in table.points]
    second = table.points[int(np.argsort(errors)[-2])]
    with pytest.raises(CommutationError, match="worst point"):
        commutation.loads(edit(text(table), "worst", f"[{second.r_load!r}, {second.r_series!r}, {second.c_if!r}]"))


def test_a_rerun_that_differs_is_named():
    table = synthetic()
    points = list(table.points)
    points[3] = commutation.Point(**{**points[3].__dict__, "gain_db": 20.1})
    moved = commutation.Commutation(table.monomial, table.corner, tuple(points))
    assert commutation.differences(table, moved) == ["point 4 gain_db: 20 in the table, 20.1 in the rerun"]


@pytest.mark.parametrize("name, value, inside", [
    ("r_load", 250.0, True), ("r_load", 249.99, False), ("r_load", 1500.0, True), ("r_load", 1500.01, False),
    ("r_series", 199.99, False), ("r_series", 2000.01, False), ("c_if", 3.99e-12, False), ("c_if", 7.81e-12, False),
    ("c_if", math.nan, False),
])
def test_the_factor_is_refused_outside_its_range(name, value, inside):
    table = synthetic()
    point = {"r_load": 600.0, "r_series": 600.0, "c_if": 6e-12, name: value}
    if inside:
        assert 0 < commutation.factor(**point, table=table) < 1
    else:
        with pytest.raises(RangeError, match=name):
            commutation.factor(**point, table=table)


# THE COMMITTED TABLE

def test_the_frozen_fit_holds_its_own_points():
    table = commutation.load(TABLE)
    assert table.corner == "ss_hot" and len(table.points) == 18
    for point in table.points:
        error = abs(commutation.factor(point.r_load, point.r_series, point.c_if) / point.k - 1)
        assert error <= table.monomial.max_error * (1 + 1e-9)


def test_the_committed_points_are_the_reference_set(tmp_path):
    table = commutation.load(TABLE)
    cases = commutation.references(load(BASE))
    records = list(dict.fromkeys(commutation.LOADS + commutation.SERIES))
    typical = dict(zip(records, commutation.resistances(records, corners(ROOT / "signoff" / "lmv.limits.toml")["tt"],
                                                        tmp_path)))
    for case, point in zip(cases, table.points):
        assert point.r_load == pytest.approx(typical[case.design.lmv_core.r_load], rel=1e-9)
        assert point.r_series == pytest.approx(typical[case.series], rel=1e-9)
        assert point.c_if == pytest.approx(case.design.lmv_core.c_if.capacitance_ff * 1e-15, rel=1e-12)


# COMMAND

def test_the_command_refuses_no_workers_and_a_missing_design(tmp_path, capsys):
    assert main(["commutation", "--jobs", "0", "--runs", str(tmp_path)]) == 1
    assert "--jobs 0" in capsys.readouterr().err
    assert main(["commutation", "--design", str(tmp_path / "missing.toml"), "--runs", str(tmp_path)]) == 2
    assert "cannot read" in capsys.readouterr().err


def stand_in(monkeypatch, shift=0.0):
    """Conversion results and resistances in place of ngspice, with k moved by shift."""

    def run_cases(cases, folder, workers):
        return [conversion.Conversion(f_lo=2.44e9 + 1e5 * index, f_if=1.95e6, k=0.3 + 0.004 * (index % 5) + shift,
                                      gain_db=18.0 + index / 10, port=2.5e-4, pin=2e-3, collector=2e-5,
                                      r_load=300.0 + index, lo_drift=1e3, cpu_seconds=10.0)
                for index, _ in enumerate(cases)]

    monkeypatch.setattr(conversion, "run_cases", run_cases)
    monkeypatch.setattr(commutation, "resistances", lambda records, corner, folder: [200.0 + 100 * index
                                                                                    for index in range(len(records))])


def test_the_command_writes_a_table_and_checks_it(tmp_path, monkeypatch, capsys):
    table = tmp_path / "commutation.toml"
    arguments = ["commutation", "--runs", str(tmp_path / "runs"), "--table", str(table), "--jobs", "1"]
    stand_in(monkeypatch)
    assert main(arguments) == 0
    assert table.read_text().startswith(commutation.GENERATOR + " from the runs of ")
    assert len(commutation.load(table).points) == 18
    assert main(arguments + ["--check"]) == 0
    assert "the rerun equals" in capsys.readouterr().out

    written = table.read_text()
    stand_in(monkeypatch, shift=0.001)
    assert main(arguments + ["--check"]) == 1
    assert "stale: point 1 k: " in capsys.readouterr().out
    assert table.read_text() == written


# ONE CONVERSION RUN

def test_one_reference_case_reruns_to_its_table_point(tmp_path):
    # three to five settling runs of 30 ns and one conversion run of 680 ns, about 19 minutes of one core
    table = commutation.load(TABLE)
    index = 4  # R_L of the base design, 7.8 pF, R_o about 630 ohm
    case = commutation.references(load(BASE))[index]
    found = conversion.run(case, tmp_path, corners(ROOT / "signoff" / "lmv.limits.toml"))
    print(f"\n{case.name}: k {found.k:.5f}, {found.gain_db:.3f} dB, LO {found.f_lo / 1e9:.6f} GHz, "
          f"{found.cpu_seconds:.0f} s CPU")
    point = table.points[index]
    assert found.k == pytest.approx(point.k, rel=commutation.TOLERANCE)
    assert found.gain_db == pytest.approx(point.gain_db, rel=commutation.TOLERANCE)
