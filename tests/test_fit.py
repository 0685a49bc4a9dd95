import os
from pathlib import Path

import numpy as np
import pytest

import spice_run
from mamlog import cli
from mamlog.fit import devices, runs, sweeps, table
from mamlog.fit.monomial import FitError, RangeError, Variable, fit, worst_point

ROOT = Path(__file__).resolve().parents[1]
CASES = spice_run.CASES / "fit"
TABLE = ROOT / "models" / "fits.toml"
REBUILT = ("npn13G2-tt", "varactor-tt-vtune0")  # the sweeps that CI runs again


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)


@pytest.fixture(scope="module")
def rebuilt(tmp_path_factory):
    """The CI sweeps run once into a folder of their own, checked against the committed table."""
    folder = tmp_path_factory.mktemp("fit")
    saved = Path.cwd()
    try:
        os.chdir(ROOT)
        status = cli.main(["fit", "--check", "--only", *REBUILT, "--sweeps", str(folder), "--jobs", "2"])
    finally:
        os.chdir(saved)
    return status, folder


def planned(name):
    return sweeps.select(sweeps.planned(), [name])[0]


# MONOMIAL FIT

def test_fit_recovers_a_known_monomial():
    rng = np.random.default_rng(3)
    x = rng.uniform(1, 10, 40)
    y = rng.uniform(0.5, 2, 40)
    z = rng.uniform(-1, 1, 40)
    measured = 2.5e-3 * x**0.7 * y**-1.3 * (z + 2) ** 0.25
    variables = (Variable("x", "um", x.min(), x.max()), Variable("y", "A", y.min(), y.max()),
                 Variable("z", "V", z.min(), z.max(), 2.0))
    monomial = fit("synthetic", "S", variables, [x, y, z], measured)
    assert monomial.constant == pytest.approx(2.5e-3, rel=1e-9)
    assert monomial.exponents == pytest.approx((0.7, -1.3, 0.25), abs=1e-9)
    assert monomial.max_error < 1e-9
    assert monomial(x=5.0, y=1.0, z=0.0) == pytest.approx(2.5e-3 * 5**0.7 * 2**0.25, rel=1e-9)


def test_worst_point_is_the_largest_error_in_either_order():
    assert worst_point([0.01, -0.20, 0.10]) == (pytest.approx(0.20), 1)
    assert worst_point([0.10, -0.20, 0.01][::-1]) == (pytest.approx(0.20), 1)
    assert worst_point([0.05, 0.30]) == (pytest.approx(0.30), 1)
    assert worst_point([0.30, 0.05]) == (pytest.approx(0.30), 0)


def test_fit_reports_the_point_of_its_largest_error():
    x = np.array([1.0, 2.0, 4.0, 8.0, 16.0])
    for bent in (1, 3):
        measured = 3 * x
        measured[bent] *= 1.5
        monomial = fit("bent", "ohm", (Variable("x", "um", 1, 16),), [x], measured)
        assert monomial.worst == (x[bent],)


def test_evaluation_outside_the_range_names_the_variable():
    monomial = fit("m", "F", (Variable("width", "um", 1, 4), Variable("vgs", "V", -1, 1, 2.0)),
                   [np.array([1, 2, 4, 1, 4.0]), np.array([-1, 0, 1, 1, -1.0])], np.array([1, 2, 3, 2, 2.5]))
    assert monomial(width=4.0, vgs=-1.0) > 0
    with pytest.raises(RangeError, match="width = 4.01 um is outside the fitted range 1 to 4"):
        monomial(width=4.01, vgs=0.0)
    with pytest.raises(RangeError, match="vgs = -1.01 V"):
        monomial(width=2.0, vgs=-1.01)
    with pytest.raises(FitError, match="no value for vgs"):
        monomial(width=2.0)


def test_fit_refuses_points_that_miss_the_declared_range_and_bad_values():
    x = np.array([1.0, 2.0, 3.0])
    with pytest.raises(FitError, match="span 1 to 3"):
        fit("m", "S", (Variable("x", "um", 1, 4),), [x], x)
    with pytest.raises(FitError, match="not positive"):
        fit("m", "S", (Variable("x", "um", 1, 3),), [x], np.array([1.0, -2.0, 3.0]))


# SWEEP FILES AND RUNS

def test_missing_sweep_file_fails(tmp_path):
    with pytest.raises(sweeps.SweepError, match="no sweep file"):
        sweeps.read(tmp_path / "npn13G2-tt.csv", planned("npn13G2-tt"))


def test_garbled_sweep_file_fails(tmp_path):
    with pytest.raises(sweeps.SweepError, match="line 4 is unparsed"):
        sweeps.read(CASES / "garbled.csv", planned("npn13G2-tt"))
    wrong = tmp_path / "wrong.csv"
    wrong.write_text((CASES / "garbled.csv").read_text().replace("vce,gm", "vds,gm"))
    with pytest.raises(sweeps.SweepError, match="the columns are not"):
        sweeps.read(wrong, planned("npn13G2-tt"))
    with pytest.raises(sweeps.SweepError, match="does not name the sweep"):
        sweeps.read(CASES / "garbled.csv", planned("npn13G2-ss_hot"))


def test_failed_ngspice_run_names_its_log(tmp_path):
    job = runs.Job("broken", (CASES / "broken.spice").read_text(), 1)
    with pytest.raises(runs.RunError, match=r"broken.*see .*broken\.log"):
        runs.run_all([job], tmp_path)


def test_run_with_missing_rows_fails(tmp_path):
    deck = (CASES / "broken.spice").read_text().replace("sg13_nokit_nmos", "sg13_lv_nmos")
    with pytest.raises(runs.RunError, match="1 data lines, expected 2"):
        runs.run_all([runs.Job("short", deck, 2)], tmp_path)


def test_unreached_bias_current_fails():
    device = devices.NPN
    job = runs.Job("npn13G2-tt-0-dc", "", 0)
    sweep = np.linspace(0.6, 1.1, 11)
    low = {"v-sweep": list(sweep), "current": list(1e-6 * np.exp(10 * (sweep - 0.6)))}
    with pytest.raises(ValueError, match="0.0008 A is not reached"):
        devices.input_voltages(device, 3, job, [low] * len(device.voltages))


def test_corners_come_from_the_locked_limits(tmp_path):
    corner = runs.corners()["ss_hot"]
    assert (corner.process, corner.supply, corner.celsius) == ("ss", 1.425, 85.0)
    assert ".lib cornerHBT.lib hbt_wcs" in corner.libraries()
    with pytest.raises(runs.RunError, match="cannot read the corners"):
        runs.corners(tmp_path / "missing.toml")


# TABLE

def test_committed_table_reads_and_finds_a_varactor_piece():
    entries = table.load(TABLE)
    low = table.varactor(entries, "c", "tt", 0.0, 320, 0.45, -1.0)
    high = table.varactor(entries, "c", "tt", 0.0, 320, 0.45, 1.5)
    assert 0 < low < high
    with pytest.raises(RangeError, match="vgs = 3 V is outside"):
        table.varactor(entries, "c", "tt", 0.0, 320, 0.45, 3.0)


def test_garbled_table_fails(tmp_path):
    text = TABLE.read_text()
    broken = tmp_path / "fits.toml"
    broken.write_text(text.replace("exponents = [", "exponents = [1.0, ", 1))
    with pytest.raises(FitError, match="npn13G2.gm.tt is garbled"):
        table.load(broken)
    with pytest.raises(FitError, match="cannot read the fit table"):
        table.load(tmp_path / "none.toml")


def test_rebuilt_sweeps_equal_the_committed_table(rebuilt):
    status, _ = rebuilt
    assert status == 0


def test_stale_table_fails(rebuilt, tmp_path, capsys):
    _, folder = rebuilt
    stale = tmp_path / "fits.toml"
    text = TABLE.read_text()
    start = text.index('name = "npn13G2.c_be.tt"')
    line = text.index("constant = ", start)
    end = text.index("\n", line)
    value = float(text[line + len("constant = "):end])
    stale.write_text(text[:line] + f"constant = {value * 1.001!r}" + text[end:])
    status = cli.main(["fit", "--check", "--no-run", "--only", "npn13G2-tt", "--sweeps", str(folder),
                       "--table", str(stale)])
    assert status == 1
    assert "npn13G2.c_be.tt: constant" in capsys.readouterr().out


def test_only_without_check_is_refused(capsys):
    assert cli.main(["fit", "--only", "npn13G2-tt"]) == 1
    assert "--only needs --check or --no-run" in capsys.readouterr().err
    assert cli.main(["fit", "--check", "--only", "nokit-tt"]) == 1
    assert "no sweep nokit-tt" in capsys.readouterr().err


# SECOND SIMULATION

def point(folder, name, **where):
    columns = sweeps.read(folder / f"{name}.csv", planned(name))
    keep = np.ones(len(next(iter(columns.values()))), dtype=bool)
    for key, value in where.items():
        keep &= np.isclose(columns[key], value, rtol=1e-3)
    assert np.count_nonzero(keep) == 1, f"{np.count_nonzero(keep)} points of {name} at {where}"
    return {key: float(values[keep][0]) for key, values in columns.items()}


def test_npn_gm_and_c_be_against_a_direct_run(rebuilt, tmp_path):
    _, folder = rebuilt
    swept = point(folder, "npn13G2-tt", emitters=8, ic=2.4e-3, vce=0.5)
    deck = (CASES / "npn_point.spice").read_text().replace(
        ".param vbe=0.8 vce=0.5", f".param vbe={swept['v_be']:.6f} vce=0.5")
    spice_run.prepare(tmp_path, deck)
    result = spice_run.run(tmp_path)
    assert result.returncode == 0, result.log
    direct = spice_run.values(result.log, ["collector", "transconductance", "base_emitter"])
    print(f"\nnpn13G2 Nx=8 at 2.4 mA, 0.5 V, tt: gm {swept['gm'] * 1e3:.2f} mS swept, "
          f"{direct['transconductance'] * 1e3:.2f} mS direct; C_be {swept['c_be'] * 1e15:.2f} fF swept, "
          f"{direct['base_emitter'] * 1e15:.2f} fF direct")
    assert direct["collector"] == pytest.approx(2.4e-3, rel=0.02)
    assert swept["gm"] == pytest.approx(direct["transconductance"], rel=0.02)
    assert swept["c_be"] == pytest.approx(direct["base_emitter"], rel=0.02)


def test_varactor_c_against_a_direct_run(rebuilt, tmp_path):
    _, folder = rebuilt
    swept = point(folder, "varactor-tt-vtune0", width=320, length=0.45, vgs=1.0)
    spice_run.prepare(tmp_path, (CASES / "varactor_point.spice").read_text())
    result = spice_run.run(tmp_path)
    assert result.returncode == 0, result.log
    direct = spice_run.values(result.log, ["capacitance"])["capacitance"]
    print(f"\nvaractor 320/0.45 at vtune 0, V_GS 1 V, tt: {swept['c'] * 1e15:.1f} fF swept, {direct * 1e15:.1f} fF direct")
    assert swept["c"] == pytest.approx(direct, rel=0.02)
