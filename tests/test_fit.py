import dataclasses
import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

import spice_run
from mamlog import cli, design, spiral
from mamlog.fit import devices, forms, runs, sweeps, table
from mamlog.fit.monomial import FitError, RangeError, Variable, fit, worst_point

ROOT = Path(__file__).resolve().parents[1]
CASES = spice_run.CASES / "fit"
TABLE = ROOT / "models" / "fits.toml"
REPORT = ROOT / "doc" / "fits.md"
CORES = len(os.sched_getaffinity(0))  # the cores this process may use, as nproc counts them for make fits


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)


@pytest.fixture(scope="module")
def rebuilt(tmp_path_factory):
    """Every sweep of the fit target run once into a folder of its own, checked against the committed table."""
    folder = tmp_path_factory.mktemp("fit")
    saved = Path.cwd()
    try:
        os.chdir(ROOT)
        status = cli.main(["fit", "--check", "--sweeps", str(folder), "--jobs", str(CORES)])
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
    low = table.varactor(entries, "c", "tt", 0.0, 36, 0.45, -1.0)
    high = table.varactor(entries, "c", "tt", 0.0, 36, 0.45, 1.5)
    assert 0 < low < high
    with pytest.raises(RangeError, match="vgs = 3 V is outside"):
        table.varactor(entries, "c", "tt", 0.0, 36, 0.45, 3.0)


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


# VARACTOR INSTANCE FORMS

# fingers in all, instances, and the kit's C and R of that form at tt, vtune 0, V_GS 1 V, L 0.45 um
VARACTOR_FORMS = {"1x36": (36, 1, 0.757e-12, 36.9), "36x1": (36, 36, 1.058e-12, 2.42)}
DRAIN_VOLTAGE = {"sg13_lv_nmos": 0.35, "sg13_hv_nmos": 0.6}  # V, inside each MOS box


@pytest.fixture(scope="module")
def direct_varactors(tmp_path_factory):
    """C and R of each form of VARACTOR_FORMS from its own deck in tests/cases/fit, one ngspice run each."""
    found = {}
    for form in VARACTOR_FORMS:
        folder = tmp_path_factory.mktemp(f"varactor_{form}")
        spice_run.prepare(folder, (CASES / f"varactor_{form}.spice").read_text())
        result = spice_run.run(folder)
        assert result.returncode == 0, result.log
        values = spice_run.values(result.log, ["capacitance", "resistance"])
        found[form] = values["capacitance"], values["resistance"]
    return found


@pytest.mark.parametrize("form", sorted(VARACTOR_FORMS))
def test_direct_varactor_runs_hold_the_kit_figures(form, direct_varactors):
    *_, capacitance, resistance = VARACTOR_FORMS[form]
    c, r = direct_varactors[form]
    print(f"\nvaractor {form} at tt, vtune 0, V_GS 1 V: {c * 1e12:.4f} pF, {r:.3f} ohm direct")
    assert c == pytest.approx(capacitance, rel=0.05)
    assert r == pytest.approx(resistance, rel=0.05)


def test_varactor_points_against_direct_runs(rebuilt, direct_varactors):
    _, folder = rebuilt
    for form, fingers in (("1x36", 36), ("36x1", 1)):
        _, instances, *_ = VARACTOR_FORMS[form]
        swept = point(folder, "varactor-tt-vtune0", fingers=fingers, length=0.45, vgs=1.0)
        c, r = swept["c"] * instances, swept["r"] / instances
        direct_c, direct_r = direct_varactors[form]
        print(f"\nvaractor {form} at tt, vtune 0, V_GS 1 V: {c * 1e12:.4f} pF and {r:.3f} ohm swept, "
              f"{direct_c * 1e12:.4f} pF and {direct_r:.3f} ohm direct")
        assert c == pytest.approx(direct_c, rel=0.02)
        assert r == pytest.approx(direct_r, rel=0.02)


@pytest.mark.parametrize("form", sorted(VARACTOR_FORMS))
def test_varactor_forms_of_the_fits_against_direct_runs(form, direct_varactors):
    fingers, instances, *_ = VARACTOR_FORMS[form]
    entries = table.load(TABLE)
    fitted = forms.varactor(entries, "tt", 0.0, 1.0, 0.45, fingers, instances)
    for quantity, direct in zip(("c", "r"), direct_varactors[form]):
        piece = table.varactor_piece(entries, quantity, "tt", 0.0, 1.0)
        error = fitted[quantity] / direct - 1
        print(f"\nvaractor {form} {quantity}: {fitted[quantity]:.4g} from {piece.name}, {direct:.4g} direct, "
              f"{100 * error:+.1f}% where the fit states {100 * piece.max_error:.1f}%")
        assert abs(error) <= piece.max_error


def test_instance_forms_scale_with_the_instance_count():
    entries = table.load(TABLE)
    one = forms.varactor(entries, "tt", 0.0, 1.0, 0.45, 4, 1)
    three = forms.varactor(entries, "tt", 0.0, 1.0, 0.45, 12, 3)
    assert three["c"] == pytest.approx(3 * one["c"], rel=1e-12) and three["c"] > one["c"]
    assert three["r"] == pytest.approx(one["r"] / 3, rel=1e-12) and three["r"] < one["r"]
    spread = forms.varactor(entries, "tt", 0.0, 1.0, 0.45, 36, 36)
    assert spread["c"] == pytest.approx(36 * table.varactor(entries, "c", "tt", 0.0, 1, 0.45, 1.0), rel=1e-12)
    assert spread["r"] == pytest.approx(table.varactor(entries, "r", "tt", 0.0, 1, 0.45, 1.0) / 36, rel=1e-12)

    for device in forms.MOS:
        single = forms.transistor(entries, device, "tt", 4, 1, 20e-6, DRAIN_VOLTAGE[device])
        double = forms.transistor(entries, device, "tt", 8, 2, 20e-6, DRAIN_VOLTAGE[device])
        assert set(single) == {"gm", "g_ds", "c_gs", "c_gd", "c_db", "r_g", "v_gs"}
        for quantity in forms.SCALED:
            assert double[quantity] == pytest.approx(2 * single[quantity], rel=1e-12), (device, quantity)
        assert double["r_g"] == pytest.approx(single["r_g"] / 2, rel=1e-12) and double["r_g"] < single["r_g"]
        assert double["v_gs"] == single["v_gs"]


def test_instance_forms_refuse_counts_that_do_not_divide():
    entries = table.load(TABLE)
    assert forms.per_instance(36, 36) == 1
    assert forms.per_instance(72, 36) == 2
    assert forms.per_instance(1, 1) == 1
    for fingers, instances, message in ((37, 36, "37 fingers are not a whole multiple of 36 instances"),
                                        (35, 36, "35 fingers are not a whole multiple of 36 instances"),
                                        (36, 0, "0 instances: a device has one instance at least"),
                                        (36, -1, "-1 instances"),
                                        (36.0, 1, "fingers = 36.0 is not a whole number"),
                                        (36, True, "instances = True is not a whole number"),
                                        ("36", 1, "fingers = '36' is not a whole number")):
        with pytest.raises(FitError, match=message):
            forms.per_instance(fingers, instances)
        with pytest.raises(FitError, match=message):
            forms.varactor(entries, "tt", 0.0, 1.0, 0.45, fingers, instances)

    with pytest.raises(RangeError, match="fingers = 37 count is outside the fitted range 1 to 36"):
        forms.varactor(entries, "tt", 0.0, 1.0, 0.45, 37, 1)
    with pytest.raises(RangeError, match="fingers = 17 count is outside the fitted range 1 to 16"):
        forms.transistor(entries, "sg13_lv_nmos", "tt", 34, 2, 20e-6, 0.35)
    with pytest.raises(FitError, match="npn13G2 is not one of the MOS devices"):
        forms.transistor(entries, "npn13G2", "tt", 8, 1, 2.4e-3, 0.5)
    with pytest.raises(FitError, match="no fit sg13_hv_nmos.gm.tt"):
        forms.transistor([], "sg13_hv_nmos", "tt", 8, 2, 20e-6, 0.6)
    with pytest.raises(FitError, match="no varactor fit of c at tt"):
        forms.varactor([], "tt", 0.0, 1.0, 0.45, 36, 1)


# RF INSTANCES OF THE SWEEPS

def rf_misses(deck):
    """The MOS instance lines of a deck that lack rfmode=1 or pre_layout=1, or that carry m."""
    found = []
    for line in deck.splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("X") or not any(w.startswith("sg13_") for w in words):
            continue
        if "rfmode=1" not in words or "pre_layout=1" not in words or any(w.startswith("m=") for w in words):
            found.append(line)
    return found


def faked_run_all(decks):
    """A stand-in for runs.run_all that keeps every deck and answers as a clean ngspice run would."""
    def run_all(jobs, folder, workers=1):
        answers = {}
        for job in jobs:
            decks.append(job.deck)
            if job.files:
                sweep = np.linspace(0.0, 3.0, 1501)
                rising = {"v-sweep": list(sweep), "current": list(1e-9 * np.exp(8 * sweep))}
                answers[job.name] = [rising] * len(job.files)
            elif job.name.startswith("varactor-"):
                pairs = len(devices.VARACTOR.sizes)
                answers[job.name] = [[row % pairs, 0.5, 1e-3, 1e-2] for row in range(job.rows)]
            else:
                name, _, index = job.name.rsplit("-", 2)
                device = devices.TRANSISTORS[name]
                size = device.sizes[int(index)]
                currents = [device.drain_current(target, size) for _ in device.voltages for target in device.currents]
                answers[job.name] = ac_rows(device, size, currents)
        return answers
    return run_all


def test_every_mos_instance_of_the_sweeps_carries_the_rf_card(tmp_path, monkeypatch):
    decks = []
    monkeypatch.setattr(sweeps, "run_all", faked_run_all(decks))
    sweeps.run(sweeps.planned(), tmp_path)
    instances = [line for deck in decks for line in deck.splitlines() if " sg13_" in line and line.startswith("X")]
    assert {line.split()[5] for line in instances} == {"sg13_lv_nmos", "sg13_hv_nmos"}
    assert sum(line.startswith("XV") for line in instances) == 4 * 3 * len(devices.VARACTOR.sizes)
    assert [miss for deck in decks for miss in rf_misses(deck)] == []
    for name in ("varactor_1x36.spice", "varactor_36x1.spice"):
        assert rf_misses((CASES / name).read_text()) == []

    for bad in ("XQ d g 0 b sg13_lv_nmos w=5e-6 l=0.13e-6 ng=1 rfmode=1",
                "XQ d g 0 b sg13_hv_nmos w=10e-6 l=0.45e-6 ng=1 pre_layout=1",
                "XQ d g 0 b sg13_hv_nmos w=10e-6 l=0.45e-6 ng=1 rfmode=1 pre_layout=1 m=36"):
        assert rf_misses(f"title\n{bad}\n.end\n") == [bad]


# THE WHOLE STALE CHECK

def entry_block(text, name):
    """Start and end of the [[fit]] block of the named entry in the table text."""
    start = text.rindex("[[fit]]", 0, text.index(f'name = "{name}"\n'))
    end = text.find("[[fit]]", start + 1)
    return start, len(text) if end < 0 else end


def toml_value(value):
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, str):
        return f'"{value}"'
    return repr(value)


def edited(text, name, key, change):
    """The table text with one line of an entry changed by change(old value), added, or removed (change None)."""
    start, end = entry_block(text, name)
    block = text[start:end]
    old = tomllib.loads(block)["fit"][0].get(key)
    marker = f"\n{key} = "
    if marker not in block:
        block = block.replace(f'name = "{name}"\n', f'name = "{name}"\n{key} = {toml_value(change(None))}\n')
    else:
        first = block.index(marker) + 1
        last = block.index("\n", first) + 1
        line = "" if change is None else f"{key} = {toml_value(change(old))}\n"
        block = block[:first] + line + block[last:]
    return text[:start] + block + text[end:]


def copied(text, name, *replacements):
    """The table text with a copy of an entry, its lines changed by (old, new) pairs, placed before the first entry."""
    start, end = entry_block(text, name)
    copy = text[start:end]
    for before, after in replacements:
        assert before in copy
        copy = copy.replace(before, after, 1)
    first = text.index("[[fit]]")
    return text[:first] + copy.rstrip("\n") + "\n\n" + text[first:]


def doubled_twin(text):
    """A second npn13G2.gm.tt with twice the constant, placed first."""
    value = tomllib.loads(text[slice(*entry_block(text, "npn13G2.gm.tt"))])["fit"][0]["constant"]
    return copied(text, "npn13G2.gm.tt", (f"constant = {value!r}", f"constant = {2 * value!r}"))


def scaled(factor, index=None):
    def change(value):
        if index is None:
            return value * factor
        return [item * factor if number == index else item for number, item in enumerate(value)]
    return change


def with_vtune(text, sweep, value):
    for entry in table.load(TABLE):
        if entry.sweep == sweep:
            text = edited(text, entry.monomial.name, "vtune", lambda _: value)
    return text


STALE = {
    "constant": lambda t: edited(t, "varactor.c.tt.vtune0.piece9", "constant", scaled(10)),
    "small constant": lambda t: edited(t, "npn13G2.c_be.tt", "constant", scaled(1.001)),
    "exponent": lambda t: edited(t, "npn13G2.gm.tt", "exponents", scaled(1.0001, 0)),
    "shift": lambda t: edited(t, "varactor.c.tt.vtune0.piece9", "shifts", lambda _: [0.0, 0.0, 2.0]),
    "low": lambda t: edited(t, "sg13_hv_nmos.gm.tt", "low", scaled(0.99, 0)),
    "high": lambda t: edited(t, "npn13G2.gm.tt", "high", scaled(1.01, 1)),
    "vtune": lambda t: with_vtune(t, "varactor-tt-vtune0", 0.1),
    "piece": lambda t: edited(t, "varactor.c.tt.vtune0.piece9", "piece", lambda _: 99),
    "max_error": lambda t: edited(t, "npn13G2.gm.tt", "max_error", scaled(1.01)),
    "rms_error": lambda t: edited(t, "npn13G2.c_be.tt", "rms_error", scaled(1.01)),
    "rms_error past max_error": lambda t: edited(t, "npn13G2.gm.tt", "rms_error", lambda _: 0.5),
    "worst point": lambda t: edited(t, "npn13G2.gm.tt", "worst", lambda value: [4.0, *value[1:]]),
    "point count": lambda t: edited(t, "npn13G2.gm.tt", "points", lambda _: 99),
    "unit": lambda t: edited(t, "npn13G2.gm.tt", "unit", lambda _: "A"),
    "duplicate": lambda t: doubled_twin(t),
    "missing": lambda t: t.replace(t[slice(*entry_block(t, "npn13G2.r_b.tt"))], ""),
    "extra": lambda t: copied(t, "npn13G2.gm.tt", ('name = "npn13G2.gm.tt"', 'name = "npn13G2.gm2.tt"'),
                              ('quantity = "gm"', 'quantity = "gm2"')),
    "extra piece": lambda t: copied(t, "varactor.c.tt.vtune0.piece9", ("piece9", "piece99"), ("piece = 9", "piece = 99"),
                                    ("low = [1.0, 0.45, 0.5]", "low = [1.0, 0.45, -2.0]"),
                                    ("high = [36.0, 0.6, 0.75]", "high = [36.0, 0.6, 2.5]")),
}


def full_check(folder, path, *only):
    arguments = ["fit", "--check", "--no-run", "--sweeps", str(folder), "--table", str(path)]
    return cli.main(arguments + (["--only", *only] if only else []))


def test_the_rerun_covers_every_sweep_of_the_target(rebuilt):
    _, folder = rebuilt
    made = sorted(path.stem for path in folder.glob("*.csv"))
    assert made == sorted(sweep.name for sweep in sweeps.planned())


def test_the_clean_table_passes_the_whole_check(rebuilt, tmp_path, capsys):
    _, folder = rebuilt
    copy = tmp_path / "fits.toml"
    copy.write_text(TABLE.read_text())
    assert full_check(folder, copy) == 0
    assert "the rebuilt fits equal those of" in capsys.readouterr().out


@pytest.mark.parametrize("case", sorted(STALE))
def test_each_kind_of_change_fails_the_whole_check(case, rebuilt, tmp_path, capsys):
    _, folder = rebuilt
    text = TABLE.read_text()
    changed = STALE[case](text)
    assert changed != text
    copy = tmp_path / "fits.toml"
    copy.write_text(changed)
    assert full_check(folder, copy) == 1
    printed = capsys.readouterr()
    assert "stale: " in printed.out or f"mamlog: {copy}: " in printed.err


@pytest.mark.parametrize("case, sweep, line", [
    ("constant", "varactor-tt-vtune0", "varactor.c.tt.vtune0.piece9: constant is"),
    ("extra", "npn13G2-tt", "npn13G2.gm2.tt: in the table but not made by the rerun"),
])
def test_the_check_of_one_sweep_names_the_change(case, sweep, line, rebuilt, tmp_path, capsys):
    _, folder = rebuilt
    copy = tmp_path / "fits.toml"
    copy.write_text(STALE[case](TABLE.read_text()))
    assert full_check(folder, copy, sweep) == 1
    assert f"stale: {line}" in capsys.readouterr().out


def test_a_stale_report_fails_the_whole_check(rebuilt, tmp_path, capsys):
    _, folder = rebuilt
    report = tmp_path / "fits.md"
    report.write_text(REPORT.read_text().replace("| npn13G2.gm.tt | S |", "| npn13G2.gm.tt | A |"))
    status = cli.main(["fit", "--check", "--no-run", "--sweeps", str(folder), "--report", str(report)])
    assert status == 1
    assert f"stale: {report} line 8 is not what the fit table models/fits.toml gives" in capsys.readouterr().out


def altered(entry, label):
    """The entry with the field of one label of table._fields changed."""
    monomial = entry.monomial
    variables = list(monomial.variables)
    if label in ("device", "quantity", "corner", "sweep"):
        return dataclasses.replace(entry, **{label: getattr(entry, label) + "x"})
    if label in ("vtune", "piece"):
        return dataclasses.replace(entry, **{label: getattr(entry, label) + 1})
    if label in ("unit", "constant", "max_error", "rms_error", "points"):
        value = getattr(monomial, label)
        value = value + "x" if isinstance(value, str) else value + 1 if isinstance(value, int) else value * 1.001
        return dataclasses.replace(entry, monomial=dataclasses.replace(monomial, **{label: value}))
    if label in ("variables", "units"):
        key = "name" if label == "variables" else "unit"
        variables[0] = dataclasses.replace(variables[0], **{key: getattr(variables[0], key) + "x"})
        return dataclasses.replace(entry, monomial=dataclasses.replace(monomial, variables=tuple(variables)))
    kind, name = label.rstrip("]").split("[")
    index = [variable.name for variable in variables].index(name)
    if kind == "exponents":
        exponents = list(monomial.exponents)
        exponents[index] = exponents[index] * (1 + 2 * table.TOLERANCE) + 2 * table.EXPONENT_FLOOR
        return dataclasses.replace(entry, monomial=dataclasses.replace(monomial, exponents=tuple(exponents)))
    if kind == "worst":
        worst = list(monomial.worst)
        worst[index] *= 1.001
        return dataclasses.replace(entry, monomial=dataclasses.replace(monomial, worst=tuple(worst)))
    key = {"shifts": "shift", "low": "low", "high": "high"}[kind]
    variables[index] = dataclasses.replace(variables[index], **{key: getattr(variables[index], key) + 0.01})
    return dataclasses.replace(entry, monomial=dataclasses.replace(monomial, variables=tuple(variables)))


def test_the_comparison_takes_every_field_in_both_orders():
    entry = next(entry for entry in table.load(TABLE) if entry.monomial.name == "varactor.c.tt.vtune0.piece9")
    assert list(table.record(entry)) == [*table.FIELDS[:6], *table.PIECE_FIELDS, *table.FIELDS[6:]]
    labels = list(table._fields(entry))
    assert {label.split("[")[0] for label in labels} == set(table.FIELDS + table.PIECE_FIELDS) - {"name"}
    for label in labels:
        change = altered(entry, label)
        for committed, rebuilt in ((change, entry), (entry, change)):
            found = table.differences([committed], [rebuilt])
            assert found, label
            assert found[0].startswith("varactor.c.tt.vtune0.piece9: ") and label in found[0]
    assert table.differences([entry], [entry]) == []


def test_the_table_reads_back_as_it_was_written():
    text = TABLE.read_text()
    entries = table.load(TABLE)
    assert list(table.record(entries[0])) == list(table.FIELDS)
    assert table.dumps(entries, "a rerun").split("\n", 1)[1] == text.split("\n", 1)[1]


def test_the_comparison_finds_twins_and_entries_on_one_side_only():
    entries = table.load(TABLE)[:3]
    twice = [dataclasses.replace(entries[0], monomial=dataclasses.replace(entries[0].monomial, constant=1.0)),
             *entries]
    assert "npn13G2.gm.tt: given 2 times in the table" in table.differences(twice, entries)
    assert "npn13G2.gm.tt: given 2 times in the rerun" in table.differences(entries, twice)
    assert table.differences(entries[:2], entries) == [f"{entries[2].monomial.name}: made by the rerun but not in "
                                                       "the table"]
    assert table.differences(entries, entries[:2]) == [f"{entries[2].monomial.name}: in the table but not made by "
                                                       "the rerun"]


@pytest.mark.parametrize("patch, sweep, line", [("lv_bulk.patch", "sg13_lv_nmos-tt", "sg13_lv_nmos.v_gs.tt: constant"),
                                                ("spiral_sheet.patch", "spiral-inductor2",
                                                 "inductor2.resistance: constant")])
def test_a_planted_change_of_a_sweep_fails_the_check(patch, sweep, line, tmp_path):
    tree = tmp_path / "tree"
    shutil.copytree(ROOT / "mamlog", tree / "mamlog", ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["patch", "-s", "-p1", "-d", str(tree), "-i", str(CASES / patch)], check=True)
    finished = subprocess.run(
        [sys.executable, "-P", "-m", "mamlog.cli", "fit", "--check", "--only", sweep, "--sweeps", str(tmp_path / "sweeps"),
         "--jobs", str(min(4, CORES))],
        cwd=ROOT, env=dict(os.environ, PYTHONPATH=str(tree)), capture_output=True, text=True)
    assert finished.returncode == 1, finished.stderr
    assert "differences from models/fits.toml" in finished.stderr
    assert f"stale: {line} is " in finished.stdout


# LOADER

GARBLED = [
    ("npn13G2.gm.tt", "constant", lambda _: float("nan"), "constant is nan, not a finite number"),
    ("npn13G2.gm.tt", "constant", lambda _: -0.5, "constant is -0.5, not positive"),
    ("npn13G2.gm.tt", "constant", lambda _: "2.36", "not a finite number"),
    ("varactor.c.tt.vtune0.piece9", "piece", None, "no piece"),
    ("varactor.c.tt.vtune0.piece9", "vtune", lambda _: float("inf"), "vtune is inf"),
    ("npn13G2.gm.tt", "points", lambda _: 2.5, "points is 2.5, not a whole number"),
    ("npn13G2.gm.tt", "points", lambda _: 3, "not a whole number of at least 4"),
    ("npn13G2.gm.tt", "low", lambda value: [value[0], 0.004, value[2]], "the range of ic is 0.004 to 0.003"),
    ("npn13G2.gm.tt", "worst", lambda value: [value[0], 0.0031, value[2]], "worst point's ic = 0.0031 lies outside"),
    ("npn13G2.gm.tt", "exponents", lambda value: value[:2], "exponents does not hold 3 numbers"),
    ("npn13G2.gm.tt", "max_error", lambda _: -0.1, "not 0 <= rms <= max"),
    ("npn13G2.gm.tt", "variables", lambda _: ["emitters", "ic", "ic"], "named twice"),
    ("sg13_hv_nmos.gm.tt", "variables", lambda _: ["width", "density", "vds"], "where a sg13_hv_nmos fit takes"),
    ("varactor.r.tt.vtune0.piece0", "units", lambda _: ["um", "um", "V"], "where a varactor fit takes"),
    ("npn13G2.gm.tt", "device", lambda _: "nokit", "device nokit is not one of the swept devices"),
    ("npn13G2.gm.tt", "corner", lambda _: "ss_hot", "sweep is npn13G2-tt, where the device and corner make"),
    ("npn13G2.gm.tt", "quantity", lambda _: "c_be", "its fields make the name npn13G2.c_be.tt"),
    ("npn13G2.gm.tt", "comment", lambda _: "text", "unknown field comment"),
    ("npn13G2.gm.tt", "sweep", None, "no sweep"),
    ("varactor.c.tt.vtune0.piece0", "shifts", lambda _: [0.0, 0.0, 0.0], "vgs + 0 is not positive at -2"),
]


@pytest.mark.parametrize("name, key, change, message", GARBLED, ids=[f"{key}-{message[:24]}" for _, key, _, message
                                                                     in GARBLED])
def test_a_garbled_entry_is_refused_by_name(name, key, change, message, tmp_path):
    broken = tmp_path / "fits.toml"
    broken.write_text(edited(TABLE.read_text(), name, key, change))
    with pytest.raises(FitError, match=rf"fit {name} is garbled: .*{message.replace('+', '[+]')}"):
        table.load(broken)


def test_a_name_given_twice_is_refused_by_the_loader(tmp_path):
    broken = tmp_path / "fits.toml"
    broken.write_text(STALE["duplicate"](TABLE.read_text()))
    with pytest.raises(FitError, match="fit npn13G2.gm.tt is given 2 times"):
        table.load(broken)


def test_pieces_that_do_not_tile_v_gs_are_refused(tmp_path):
    broken = tmp_path / "fits.toml"
    broken.write_text(STALE["extra piece"](TABLE.read_text()))
    with pytest.raises(FitError, match=r"pieces of varactor-tt-vtune0 are numbered .*99"):
        table.load(broken)
    broken.write_text(edited(TABLE.read_text(), "varactor.c.tt.vtune0.piece9", "high",
                             lambda value: [*value[:2], 0.875]))
    with pytest.raises(FitError, match="piece10 starts at 0.75 V, where varactor.c.tt.vtune0.piece9 ends at 0.875 V"):
        table.load(broken)


# SWEEP FILES

def test_a_short_or_long_sweep_file_is_refused(rebuilt, tmp_path):
    _, folder = rebuilt
    lines = (folder / "npn13G2-tt.csv").read_text().splitlines(keepends=True)
    short = tmp_path / "short.csv"
    short.write_text("".join(lines[:-15]))
    with pytest.raises(sweeps.SweepError, match="holds 85 points, where the sweep npn13G2-tt makes 100"):
        sweeps.read(short, planned("npn13G2-tt"))
    long = tmp_path / "long.csv"
    long.write_text("".join(lines + lines[-1:]))
    with pytest.raises(sweeps.SweepError, match="holds 101 points"):
        sweeps.read(long, planned("npn13G2-tt"))


def test_each_sweep_knows_its_point_count():
    counts = {sweep.name: sweep.points for sweep in sweeps.planned()}
    assert counts["npn13G2-tt"] == 5 * 5 * 4
    assert counts["sg13_lv_nmos-tt"] == 5 * 6 * 4
    assert counts["sg13_hv_nmos-ff_hot"] == 6 * 6 * 4
    assert counts["varactor-ss_cold-vtune2"] == 9 * 4 * 37
    assert counts["spiral-inductor3"] == len(spiral.legal_points("inductor3"))


# SPIRAL DOMAIN

def test_spiral_fits_refuse_what_the_design_refuses():
    entries = table.load(TABLE)
    inductance = table.lookup(entries, "inductor2.inductance")
    assert inductance(diameter=120, width=6, turns=3) > 0
    with pytest.raises(design.DesignError) as refused:
        design.Inductor2(width=15, spacing=spiral.SPACING, diameter=40, turns=6)
    with pytest.raises(RangeError) as caught:
        inductance(diameter=40, width=15, turns=6)
    assert str(caught.value) == f"inductor2.inductance: {refused.value}"
    with pytest.raises(RangeError, match="inductor3.inductance: turns: 3 is odd"):
        table.lookup(entries, "inductor3.inductance")(diameter=110, width=6, turns=3)
    with pytest.raises(RangeError, match="turns: expected a whole number, got 2.5"):
        table.lookup(entries, "inductor3.coupling")(diameter=110, width=6, turns=2.5)


def test_spiral_errors_are_taken_over_legal_points_only(rebuilt):
    _, folder = rebuilt
    for model in table.SPIRALS:
        columns = sweeps.read(folder / f"spiral-{model}.csv", planned(f"spiral-{model}"))
        for diameter, width, turns in zip(columns["diameter"], columns["width"], columns["turns"]):
            spiral.check(model, diameter, width, int(turns))
        assert table.lookup(table.load(TABLE), f"{model}.inductance").points == len(spiral.legal_points(model))
    columns = [np.array([40.0, 300, 110, 200]), np.array([2.0, 15, 6, 15]), np.array([2.0, 3, 4, 6])]
    with pytest.raises(FitError, match="point 1 of the fit is refused: .*turns: 3 is odd"):
        fit("inductor3.inductance", "H", sweeps.SPIRAL_VARIABLES["inductor3"], columns, np.ones(4),
            table.domain("inductor3"))


# BOX AND DIGITS

def test_every_fit_takes_its_own_worst_point():
    for entry in table.load(TABLE):
        monomial = entry.monomial
        assert monomial(**{v.name: point for v, point in zip(monomial.variables, monomial.worst)}) > 0


def test_a_refusal_prints_enough_digits_to_tell_the_value_from_the_bound():
    entries = table.load(TABLE)
    with pytest.raises(RangeError, match=r"vgs = 2\.5000001 V is outside the fitted range -2 to 2\.5 V"):
        table.varactor(entries, "c", "tt", 0.0, 36, 0.45, 2.5000001)
    with pytest.raises(RangeError, match=r"ic = 0\.0030000001 A is outside the fitted range 0\.0008 to 0\.003 A"):
        table.lookup(entries, "npn13G2.gm.tt")(emitters=8, ic=0.0030000001, vce=0.5)


def test_fit_refuses_a_point_just_outside_its_box():
    x = np.array([1.0, 2.0, 3.0, 3.00028])
    with pytest.raises(FitError, match="span 1 to 3.00028 um, not the declared 1 to 3"):
        fit("m", "S", (Variable("x", "um", 1, 3),), [x], x)
    with pytest.raises(FitError, match="span 0.99999 to 3"):
        fit("m", "S", (Variable("x", "um", 1, 3),), [np.array([0.99999, 2.0, 3.0])], np.ones(3))


def ac_rows(device, size, currents):
    """Rows of an AC run of the fit target with given operating currents and unit admittances."""
    grid = [(voltage, target) for voltage in device.voltages for target in device.currents]
    steps = 3 if device.subcircuit == "npn13G2" else 2
    return [[0.8, voltage, current, *([1.0] * 8 * steps)] for (voltage, _), current in zip(grid, currents)]


def test_the_swept_current_is_the_target_and_a_missed_target_fails():
    device = devices.NPN
    targets = [target for _ in device.voltages for target in device.currents]
    points = devices.transistor_points(device, 8, ac_rows(device, 8, [t * 1.0009 for t in targets]))
    assert list(points["current"]) == targets
    for index in (0, len(targets) - 1):
        currents = list(targets)
        currents[index] *= 1.0011
        with pytest.raises(ValueError, match="where the bias was set for"):
            devices.transistor_points(device, 8, ac_rows(device, 8, currents))
    lv = devices.LV_NMOS
    densities = [target for _ in lv.voltages for target in lv.currents]
    rows = ac_rows(lv, 8, [density * 40 * 0.9991 for density in densities])
    assert list(devices.transistor_points(lv, 8, rows)["current"]) == densities
    rows = ac_rows(lv, 8, [density * 8 for density in densities])
    with pytest.raises(ValueError, match="where the bias was set for"):
        devices.transistor_points(lv, 8, rows)
