import dataclasses
import math
from pathlib import Path

import pytest

import spice_run
from mamlog import netlist, startup
from mamlog.design import load
from mamlog.startup import StartupError
from spice_run import SpiceRunError

ROOT = Path(__file__).resolve().parents[1]
DECK = spice_run.CASES / "startup" / "active_part.spice"
DESIGN = load(ROOT / "designs" / "lmv.toml")

OMEGA = 2 * math.pi * 2.44e9  # rad/s
ACTIVE = ("XM2", "XM3", "XM4", "XM5", "XClp", "XCln", "XRlp", "XRln", "XRl", "XCif")
CORE_CURRENT = 2.4e-3  # A, the sink in place of Q1
SMALL_C_IF = 20.0  # um, side of the second C_IF (about 0.60 pF, where F is near 0.5)
TOLERANCE = 0.15  # relative, of Re(y) against net_conductance
NAMES = ("i_tkp", "i_tkn", "c_if", "g_m2", "g_m4", "g_tkp", "b_tkp", "g_tkn")


# THE FORMULA AT A HAND-CALCULATED POINT

# g_m2 10 mS, g_m4 20 mS, C_IF 1 pF, omega 1e10 rad/s:
# b = 2 * 1e10 * 1e-12 = 0.02 S, b^2 = 4e-4, g_m2 g_m4 = 2e-4, g_m4^2 = 4e-4
# F = (4e-4 - 2e-4) / (4e-4 + 4e-4) = 0.25, net conductance -20 mS * 0.25 = -5 mS
# loop gain over g_tank 2.5 mS = 5 / 2.5 = 2
POINT = {"g_m2": 10e-3, "g_m4": 20e-3, "c_if": 1e-12, "omega": 1e10}


def test_susceptance_counts_c_if_twice():
    assert startup.susceptance(1e-12, 1e10) == pytest.approx(0.02, rel=1e-12)


def test_factor_at_the_hand_point():
    assert startup.factor(**POINT) == pytest.approx(0.25, rel=1e-12)


def test_net_conductance_at_the_hand_point():
    assert startup.net_conductance(**POINT) == pytest.approx(-5e-3, rel=1e-12)


def test_loop_gain_at_the_hand_point():
    assert startup.loop_gain(**POINT, g_tank=2.5e-3) == pytest.approx(2.0, rel=1e-12)


def test_loop_gain_just_either_side_of_one():
    # g_m4 F is 5 mS, so a tank of 5 mS per node is the limit
    assert startup.loop_gain(**POINT, g_tank=5e-3) == pytest.approx(1.0, rel=1e-12)
    assert startup.loop_gain(**POINT, g_tank=5e-3 * (1 - 1e-6)) > 1
    assert startup.loop_gain(**POINT, g_tank=5e-3 * (1 + 1e-6)) < 1


@pytest.mark.parametrize("g_tank, starts", [(2.5e-3 * (1 - 1e-6), True), (2.5e-3 * (1 + 1e-6), False)])
def test_the_gp_constraint_agrees_with_the_loop_gain_at_alpha_2(g_tank, starts):
    # g_m4 b^2 >= alpha_lo g_tank (g_m4^2 + b^2) + g_m2 g_m4^2, the posynomial form of the GP
    g_m2, g_m4 = POINT["g_m2"], POINT["g_m4"]
    b = startup.susceptance(POINT["c_if"], POINT["omega"])
    posynomial = g_m4 * b**2 >= 2 * g_tank * (g_m4**2 + b**2) + g_m2 * g_m4**2
    assert posynomial == starts
    assert (startup.loop_gain(**POINT, g_tank=g_tank) >= 2) == starts


def test_unequal_pairs_in_both_orders():
    # with g_m2 and g_m4 swapped: F = (4e-4 - 2e-4) / (1e-4 + 4e-4) = 0.4, -10 mS * 0.4 = -4 mS
    swapped = dict(POINT, g_m2=POINT["g_m4"], g_m4=POINT["g_m2"])
    assert startup.factor(**swapped) == pytest.approx(0.4, rel=1e-12)
    assert startup.net_conductance(**swapped) == pytest.approx(-4e-3, rel=1e-12)
    assert startup.net_conductance(**POINT) == pytest.approx(-5e-3, rel=1e-12)


def test_small_c_if_turns_the_pair_into_a_loss():
    # C_IF 0.5 pF: b = 0.01 S, F = (1e-4 - 2e-4) / (4e-4 + 1e-4) = -0.2, +4 mS
    small = dict(POINT, c_if=0.5e-12)
    assert startup.factor(**small) == pytest.approx(-0.2, rel=1e-12)
    assert startup.net_conductance(**small) == pytest.approx(4e-3, rel=1e-12)
    assert startup.loop_gain(**small, g_tank=1e-3) < 0


def test_factor_rises_towards_one_with_c_if():
    factors = [startup.factor(**dict(POINT, c_if=c_if)) for c_if in (0.5e-12, 1e-12, 10e-12, 1e-9)]
    assert factors == sorted(factors)
    assert factors[-1] == pytest.approx(1.0, abs=1e-4)


ARGUMENTS = ("g_m2", "g_m4", "c_if", "omega", "g_tank")


@pytest.mark.parametrize("name", ARGUMENTS)
@pytest.mark.parametrize("bad", [0.0, -1e-3, math.nan, math.inf, -math.inf, True, "1e-3", None, 1e-3 + 0j])
def test_bad_inputs_are_refused(name, bad):
    arguments = {**POINT, "g_tank": 2.5e-3, name: bad}
    with pytest.raises(StartupError, match=f"{name} = .* is not a positive finite number"):
        startup.loop_gain(**arguments)
    if name != "g_tank":
        del arguments["g_tank"]
        for function in (startup.factor, startup.net_conductance):
            with pytest.raises(StartupError, match=name):
                function(**arguments)


# SMALL-SIGNAL RUN OF THE ACTIVE PART

def active_part(core):
    """M2 to M5, c_lo, r_lo, R_L and C_IF of the core, as the netlist writes them."""
    cell = netlist.lmv_core(core, netlist.lmv_gm(DESIGN.lmv_gm))
    devices = [device for device in cell.devices if device.name.split("_")[0] in ACTIVE]
    missing = set(ACTIVE) - {device.name.split("_")[0] for device in devices}
    if missing:
        raise SpiceRunError(f"lmv_core has no {', '.join(sorted(missing))}")
    return devices


def transconductance(name, devices, prefix):
    """A let line summing the operating-point g_m of every instance of one device."""
    # the kit's RF card wraps the PSP instance as N<subcircuit> inside each X line
    terms = [f"@n.{device.name.lower()}.n{device.model}[gm]" for device in devices
             if device.name.startswith(prefix + "_")]
    if not terms:
        raise SpiceRunError(f"no instance of {prefix}")
    return f"let {name} = " + " + ".join(terms)


def deck(core, template=DECK):
    devices = active_part(core)
    text = template.read_text()
    lines = {
        "* ACTIVE": [device.line() for device in devices],
        "* TRANSCONDUCTANCES": [transconductance("g_m2", devices, "XM2"), transconductance("g_m4", devices, "XM4")],
    }
    for marker, replacement in lines.items():
        if text.count(marker + "\n") != 1:
            raise SpiceRunError(f"{template.name} has no single line {marker!r}")
        text = text.replace(marker + "\n", "\n".join(replacement) + "\n")
    return text


def admittance(folder, core, template=DECK):
    """The run's g_m2, g_m4, C_IF, bias currents and the admittance at each tank node."""
    spice_run.prepare(folder, deck(core, template))
    result = spice_run.run(folder)
    if result.returncode != 0:
        tail = "\n".join(result.log.splitlines()[-20:])
        raise SpiceRunError(f"ngspice exited {result.returncode}:\n{tail}")
    return spice_run.values(result.log, NAMES), result.cpu_seconds


def agrees(measured, predicted):
    """Whether a measured conductance has the predicted sign and lies within TOLERANCE of it."""
    if not (math.isfinite(measured) and math.isfinite(predicted)) or predicted == 0:
        return False
    return abs(measured / predicted - 1) <= TOLERANCE


def with_c_if(core, side):
    return dataclasses.replace(core, c_if=dataclasses.replace(core.c_if, width=side, length=side))


# The formula leaves out R_L, g_ds and g_mb, the gate and junction capacitances on ifa and ifb,
# the division of c_lo against M2's gate and the fall of g_m from DC to 2.44 GHz. Together they
# put Re(y) 6.7% under the formula at the design's C_IF and 8.3% over it at 0.60 pF (tt), so
# TOLERANCE is about twice that. A factor of 2, a swapped sign or a lost factor still fails.
def test_net_conductance_against_ngspice_at_two_c_if(tmp_path):
    core = DESIGN.lmv_core
    points = {"design": core, "small": with_c_if(core, SMALL_C_IF)}
    found, cpu = {}, 0.0
    for name, sized in points.items():
        found[name], seconds = admittance(tmp_path / name, sized)
        cpu += seconds

    factors, predicted = {}, {}
    print()
    for name, run in found.items():
        factors[name] = startup.factor(run["g_m2"], run["g_m4"], run["c_if"], OMEGA)
        predicted[name] = startup.net_conductance(run["g_m2"], run["g_m4"], run["c_if"], OMEGA)
        print(f"{name}: C_IF {run['c_if'] * 1e12:.3f} pF, g_m2 {run['g_m2'] * 1e3:.2f} mS, g_m4 {run['g_m4'] * 1e3:.2f} mS,"
              f" F {factors[name]:.3f}, Re(y) {run['g_tkp'] * 1e3:.3f} mS against {predicted[name] * 1e3:.3f} mS"
              f" ({run['g_tkp'] / predicted[name] - 1:+.1%}), Im(y) {run['b_tkp'] * 1e3:.3f} mS")
    print(f"both runs: {cpu:.1f} s CPU")

    for name, run in found.items():
        for node in ("i_tkp", "i_tkn"):
            assert run[node] == pytest.approx(CORE_CURRENT / 2, rel=0.01), f"{name}: {node} is off the bias"
        assert run["g_tkn"] == pytest.approx(run["g_tkp"], rel=1e-6), f"{name}: the two tank nodes differ"
        assert agrees(run["g_tkp"], predicted[name]), f"{name}: Re(y) {run['g_tkp']:g} S against {predicted[name]:g} S"

    # the second point must sit where F is well below 1, or the run would hold only g_m4
    assert factors["design"] > 0.95
    assert factors["small"] < 0.7
    assert found["design"]["g_tkp"] < found["small"]["g_tkp"] < 0


def test_every_instance_counts_in_g_m():
    text = deck(DESIGN.lmv_core)
    for name, record in (("g_m2", DESIGN.lmv_core.switch), ("g_m4", DESIGN.lmv_core.cross)):
        line = next(line for line in text.splitlines() if line.startswith(f"let {name} = "))
        assert line.count("[gm]") == record.instances


# THE COMPARISON'S OWN CHECKS

@pytest.mark.parametrize("ratio, agreed", [
    (1.0, True), (1 + TOLERANCE - 1e-9, True), (1 - TOLERANCE + 1e-9, True),
    (1 + TOLERANCE + 1e-6, False), (1 - TOLERANCE - 1e-6, False), (2.0, False), (0.5, False), (-1.0, False),
])
def test_agreement_at_each_edge(ratio, agreed):
    assert agrees(-10e-3 * ratio, -10e-3) == agreed
    assert agrees(10e-3 * ratio, 10e-3) == agreed


def test_agreement_needs_finite_figures():
    assert not agrees(math.nan, -10e-3)
    assert not agrees(-10e-3, math.nan)
    assert not agrees(-10e-3, 0.0)
    assert not agrees(math.inf, -10e-3)


def test_deck_without_its_marker_fails(tmp_path):
    template = tmp_path / "template.spice"
    template.write_text(DECK.read_text().replace("* ACTIVE\n", ""))
    with pytest.raises(SpiceRunError, match="no single line '\\* ACTIVE'"):
        deck(DESIGN.lmv_core, template)


def test_run_that_prints_no_admittance_fails(tmp_path):
    template = tmp_path / "template.spice"
    template.write_text(DECK.read_text().replace("print g_tkp b_tkp g_tkn\n", ""))
    with pytest.raises(SpiceRunError, match="no line 'g_tkp = ...'"):
        admittance(tmp_path / "run", DESIGN.lmv_core, template)


def test_failed_run_fails(tmp_path):
    template = tmp_path / "template.spice"
    template.write_text(DECK.read_text().replace("* ACTIVE\n", "* ACTIVE\nXbroken a b no_such_cell\n"))
    with pytest.raises(SpiceRunError, match="ngspice exited"):
        admittance(tmp_path / "run", DESIGN.lmv_core, template)


def test_garbled_output_fails():
    with pytest.raises(SpiceRunError, match="unparsed value of g_tkp"):
        spice_run.values("g_tkp = -1.0e-02,3.2e-03\n", ["g_tkp"])
