import math
import re
from pathlib import Path

import numpy as np
import pytest

import spice_run
from mamlog import design, netlist, spiral
from mamlog.design import min_spiral_diameter

ROOT = Path(__file__).resolve().parents[1]
MODEL_FILE = ROOT / "models" / "spiral.spice"
TANK = (6.0, 2.1, 103.0, 6)  # w, s, d in um and turns of the design's tank


def spice_figures(folder, model, geometry, coupling=None):
    """Inductance and resistance that ngspice gives between la and lb at 2.44 GHz, with sub and lc
    grounded."""
    width, spacing, diameter, turns = geometry
    nodes = "la lb 0" if model == "inductor2" else "la 0 lb 0"
    parameters = f"w={width!r}e-6 s={spacing!r}e-6 d={diameter!r}e-6 nr_r={turns}"
    if coupling is not None:
        parameters += f" k={coupling!r}"
    return spice_run.spiral_at_rf(folder, f"XL {nodes} {model} {parameters}", MODEL_FILE.read_text())


def python_figures(model, geometry, frequency=2.44e9):
    pi = spiral.pi_model(*geometry)
    z = spiral.impedance(pi, frequency, tapped=model == "inductor3")
    return z.imag / (2 * math.pi * frequency), z.real


# KIT ESTIMATES

# The PCells carry lEstim and rEstim as fixed figures for their default geometry (w 2 um, s 2.1 um,
# least d). The one-turn lEstim equals the current-sheet value to 0.1 %, so the inductance is held
# to 5 %, the expression's own accuracy. The PCell takes no frequency, so rEstim is read as DC and
# compared with the model at 0 Hz. It probably holds the leads and crossings that the model leaves
# out, which is why the resistance is held only to 25 %, still enough to catch a factor of 2.
ESTIMATES = [
    pytest.param("inductor2", 1, "inductance", 33.303e-12, 0.05, id="inductor2-lEstim"),
    pytest.param(
        "inductor2", 1, "resistance", 0.5777, 0.25, id="inductor2-rEstim",
        marks=pytest.mark.xfail(strict=True, reason=(
            "listed miss: rEstim of the one-turn inductor2 is 1.9 times the model's DC resistance"
            " of the turn; the 0.27 ohm between them is close to the 0.33 ohm of the PCell's two"
            " 30 um TopMetal2 leads, which the model leaves out")),
    ),
    pytest.param("inductor3", 2, "inductance", 221.5e-12, 0.05, id="inductor3-lEstim"),
    pytest.param("inductor3", 2, "resistance", 1.386, 0.25, id="inductor3-rEstim"),
]


@pytest.mark.parametrize("model, turns, name, estimate, tolerance", ESTIMATES)
def test_model_against_the_pcell_estimates(model, turns, name, estimate, tolerance):
    diameter = min_spiral_diameter(2.0, 2.1, turns)
    found = getattr(spiral.pi_model(2.0, 2.1, diameter, turns, frequency=0), name)
    unit, scale = ("pH", 1e12) if name == "inductance" else ("ohm", 1)
    print(f"\n{model} of {turns} turn(s), d {diameter:g} um, DC: {name} {found * scale:.4g} {unit} against"
          f" the PCell's {estimate * scale:.4g} {unit} ({found / estimate - 1:+.1%})")
    assert found == pytest.approx(estimate, rel=tolerance)


# SPICE AGAINST PYTHON

@pytest.mark.parametrize("geometry", [(5.0, 2.1, 75.0, 2), (2.0, 2.1, 14.76, 1), (12.0, 3.0, 150.0, 3)])
def test_spice_inductor2_matches_python(tmp_path, geometry):
    inductance, resistance = spice_figures(tmp_path, "inductor2", geometry)
    expected = python_figures("inductor2", geometry)
    assert (inductance, resistance) == pytest.approx(expected, rel=1e-5)


@pytest.mark.parametrize("geometry", [TANK, (10.0, 2.1, 200.0, 4)])
def test_spice_inductor3_matches_python(tmp_path, geometry):
    coupling = spiral.pi_model(*geometry).coupling
    inductance, resistance = spice_figures(tmp_path, "inductor3", geometry, coupling)
    expected = python_figures("inductor3", geometry)
    assert (inductance, resistance) == pytest.approx(expected, rel=1e-5)


def test_spice_default_coupling_is_the_tanks():
    header = re.search(r"^\.subckt inductor3 .*$", MODEL_FILE.read_text(), re.MULTILINE)
    assert header is not None, "no .subckt inductor3 in models/spiral.spice"
    defaults = dict(word.split("=") for word in header[0].split() if "=" in word)
    assert (float(defaults["w"]), float(defaults["s"]), float(defaults["d"])) == pytest.approx(
        [value * 1e-6 for value in TANK[:3]])
    assert int(defaults["nr_r"]) == TANK[3]
    assert float(defaults["k"]) == pytest.approx(spiral.pi_model(*TANK).coupling, abs=5e-4)


# HAND CALCULATION

# One turn of w 10 um at d 100 um: d_avg 110 um, conductor 8 tan(22.5 deg) 110 = 364.51 um.
def test_skin_effect_resistance_by_hand():
    # sigma = 1 / (0.011 ohm x 3 um) = 3.0303e7 S/m, skin depth at 2.44 GHz 1.8509 um, and
    # 2 x 1.8509 (1 - exp(-3 / 3.7018)) = 2.0557 um of effective thickness.
    by_hand = 0.011 * 364.51 / 10 * 3 / 2.0557
    assert spiral.pi_model(10, 2.1, 100, 1).resistance == pytest.approx(by_hand, rel=1e-3)
    assert spiral.pi_model(10, 2.1, 100, 1, frequency=0).resistance == pytest.approx(0.011 * 364.51 / 10, rel=1e-3)


def test_oxide_capacitance_by_hand():
    # Sum of thickness over permittivity of the itf's layers below TopMetal2:
    # 0.4/8.85 + 0.4/3.95 + 0.04/6.5 + 10.79/4.1 = 2.7843 um.
    by_hand = 8.854e-12 / 2.7843e-6 * 364.51e-6 * 10e-6 / 2
    assert spiral.pi_model(10, 2.1, 100, 1).c_oxide == pytest.approx(by_hand, rel=1e-3)


# COUPLING OF THE HALVES

def test_coupling_of_the_tank_halves():
    halves = spiral.filaments(*TANK)
    sheet = spiral.pi_model(*TANK).inductance
    print(f"\ntank halves: k {halves.coupling:.3f}, filaments {halves.total * 1e9:.3f} nH against"
          f" {sheet * 1e9:.3f} nH of the current sheet ({halves.total / sheet - 1:+.1%})")
    assert 0.3 < halves.coupling < 0.9
    assert halves.total == pytest.approx(sheet, rel=0.15)
    assert halves.half_a == pytest.approx(halves.half_b, rel=1e-9)


def test_filaments_against_two_parallel_filaments():
    length, distance = 100e-6, 8e-6
    starts = np.array([[0.0, 0.0], [0.0, distance]])
    ends = np.array([[length, 0.0], [length, distance]])
    closed_form = spiral.MU0 / (2 * math.pi) * (
        length * math.asinh(length / distance) - math.hypot(length, distance) + distance)
    assert spiral._partial_inductances(starts, ends, 6e-6)[0, 1] == pytest.approx(closed_form, rel=1e-6)


def test_with_coupling_adds_k_to_the_tank_alone():
    text = netlist.cell_text(design.load(ROOT / "designs" / "lmv.toml"), "lmv_core")
    coupled = spiral.with_coupling(text)
    changed = [line for line in coupled.splitlines() if line not in text.splitlines()]
    k = spiral.filaments(*TANK).coupling
    assert changed == [f"XLt tkp vdd tkn vss inductor3 w=6e-6 s=2.1e-6 d=103e-6 nr_r=6 k={k:.4f}"]
    assert spiral.with_coupling(coupled) == coupled


# GRID

def test_grid_holds_only_legal_geometries():
    found = spiral.grid("inductor3", diameters=(40, 110, 300), widths=(2, 6, 15), turns=range(2, 9))
    assert found == spiral.grid("inductor3", diameters=(40, 110, 300), widths=(2, 6, 15), turns=range(2, 9))
    assert (110, 6, 6) in [entry[:3] for entry in found]
    for diameter, width, turns, model in found:
        design.Inductor3(width=width, spacing=2.1, diameter=diameter, turns=turns)
        assert model == spiral.pi_model(width, 2.1, diameter, turns)
    assert {turns for _, _, turns, _ in found} == {2, 4, 6}


# BAD INPUT

@pytest.mark.parametrize("geometry, message", [
    ((6.0, 2.1, 110.0, 0), "turns must be a whole number of at least 1, got 0"),
    ((6.0, 2.1, 110.0, 2.5), "turns must be a whole number"),
    ((-2.0, 2.1, 110.0, 2), "width must be a positive number of um, got -2.0"),
    ((6.0, 0.0, 110.0, 2), "spacing must be a positive number"),
    ((6.0, 2.1, float("nan"), 2), "diameter must be a positive number"),
    ((6.0, 2.1, None, 2), "diameter must be a positive number"),
])
def test_nonsense_geometry_fails(geometry, message):
    with pytest.raises(ValueError, match=re.escape(message)):
        spiral.pi_model(*geometry)


def test_negative_frequency_fails():
    with pytest.raises(ValueError, match="frequency must be a number of Hz of at least 0"):
        spiral.pi_model(*TANK, frequency=-1.0)


def test_unknown_model_or_instance_fails():
    with pytest.raises(ValueError, match="no spiral model 'inductor4'"):
        spiral.grid("inductor4")
    with pytest.raises(ValueError, match="without d"):
        spiral.with_coupling("XLt a b c vss inductor3 w=6e-6 s=2.1e-6 nr_r=6\n")
    with pytest.raises(ValueError, match="without a whole nr_r"):
        spiral.with_coupling("XLt a b c vss inductor3 w=6e-6 s=2.1e-6 d=110e-6\n")
