import dataclasses
import math

import pytest

import spice_run
from mamlog import design, startup
from mamlog.fit import table
from mamlog.gp import model as lmv
from mamlog.gp import size
from mamlog.gp.posy import Posy, PosyError, from_sympy

ROOT = spice_run.CASES.parent.parent
FITS = table.load(ROOT / "models" / "fits.toml")
BASE = design.load(ROOT / "designs" / "hand.toml")
FACTOR = 0.376  # a commutation factor for the tests that do not read the frozen fit


def constant_factor(value=FACTOR):
    """A commutation fit that is flat over a wide range, for tests that need only a number."""
    from mamlog.fit.monomial import Monomial, Variable

    variables = (Variable("r_load", "ohm", 1.0, 1e5), Variable("r_series", "ohm", 1.0, 1e5),
                 Variable("c_if", "F", 1e-15, 1e-9))
    return Monomial("k", "1", value, (0.0, 0.0, 0.0), variables, 0.0, 0.0, (1.0, 1.0, 1e-12), 4)


@pytest.fixture(scope="module")
def model():
    return lmv.Model(FITS, constant_factor(), BASE, lmv.corners(ROOT / "signoff" / "lmv.limits.toml"),
                     lmv.limits(ROOT / "signoff" / "lmv.limits.toml"))


@pytest.fixture(scope="module")
def hand(model):
    """Every variable at the hand-sized design, the sums worked out."""
    return size.start_point(model)


# THE MODEL AT THE HAND-SIZED DESIGN

def test_the_sums_meet_their_equalities(model, hand):
    equalities = [(name, left, right) for name, left, right, equal in model.constraints(hand) if equal]
    assert equalities
    for name, left, right in equalities:
        assert left == pytest.approx(right, rel=1e-9), name


def test_symbolic_and_numeric_forms_agree(model, hand):
    # every constraint written over Posy variables, evaluated at the hand point, equals the numeric form
    model.pieces = size.choose_pieces(model, hand)
    symbolic = model.constraints(size.symbols(model))
    numeric = model.constraints(hand)
    assert [row[0] for row in symbolic] == [row[0] for row in numeric]
    for (name, left, right, _), (_, value_left, value_right, _) in zip(symbolic, numeric):
        for form, value in ((left, value_left), (right, value_right)):
            if isinstance(form, Posy):
                total = sum(coefficient * math.prod(hand[n] ** p for n, p in powers.items())
                            for coefficient, powers in form.items())
                assert total == pytest.approx(value, rel=1e-9), name
    assert isinstance(model.objective(size.symbols(model)), Posy)


def test_gain_expression_against_a_hand_calculation(model, hand):
    # ss_hot: G_v = 2 G_m k R_L R_b / (R_b + 2 R_o), with G_m = g_m / (omega C_in (R_s + R_in)) and both
    # resistors at the corner's sheet resistance, worked here from the model's own parts
    corner = model.corners["ss_hot"]
    point = dict(hand, r_load=1000.0, r_series=500.0)
    gm = model.npn(point, "gm", "ss_hot")
    r_in = model.input_resistance(point, "ss_hot")
    transconductance = gm / (2 * math.pi * 2.44e9 * point["c_in.ss_hot"] * (50 + r_in))
    scale = corner.resistance
    expected = 2 * transconductance * FACTOR * 1000 * scale * 10e3 / (10e3 + 2 * 500 * scale)
    assert model.gain(point, "ss_hot", FACTOR) == pytest.approx(expected, rel=1e-12)
    # and (4/pi) G_m R_L with nothing on the pins but R_L, k = 2/pi, as the architecture states it
    ideal = model.gain(dict(point, r_series=1e-9), "ss_hot", 2 / math.pi) * (10e3 + 2e-9 * scale) / 10e3
    assert ideal == pytest.approx(4 / math.pi * transconductance * 1000 * scale, rel=1e-9)


def test_the_start_up_constraint_is_the_loop_gain_of_mamlog_startup(model, hand):
    for corner in model.corners:
        for end in (0, 1):
            gm2, gm4 = model.switch(hand, "gm", corner), model.cross(hand, "gm", corner)
            loss = model.tank_loss(hand, corner, end)
            c_if = model.corners[corner].cap * hand["c_if"]
            gain = startup.loop_gain(gm2, gm4, c_if, model.omega(), loss)
            name = f"start-up at {corner}, vtune {model.tune(corner, end):g} V"
            row = next(row for row in model.constraints(hand) if row[0] == name)
            assert (row[1] <= row[2]) == (gain >= lmv.ALPHA_LO), name
            assert row[2] / row[1] == pytest.approx(gain / lmv.ALPHA_LO, rel=0.2), name


def test_the_swing_follows_the_tank_loss(model, hand):
    for corner in model.corners:
        swing = hand[f"swing.{corner}.0"]
        assert swing == pytest.approx(4 * hand["i_b"] / (math.pi * model.tank_loss(hand, corner, 0)))
        assert 0.3 < swing < 2.0


# 100 ns transients of the hand-sized core at a 5 ps step (ss_cold at VDD 2 ps), frequency over the last
# 10 ns, from the decks of tests/test_transient.py, outside CI on commit 43349c6
TRANSIENT = {"tt": (2.293e9, 2.567e9), "ss_cold": (2.333e9, 2.594e9), "ss_hot": (2.331e9, 2.594e9),
             "ff_hot": (2.259e9, 2.537e9)}


@pytest.mark.parametrize("corner", list(TRANSIENT))
def test_the_hand_sized_tank_is_near_its_transient(model, hand, corner):
    # within 3 %, which catches a factor of 2 in C or L and a lost node capacitance of 6 % or more
    from mamlog.gp import report

    for end in (0, 1):
        assert report.tank_frequency(model, hand, corner, end) == pytest.approx(TRANSIENT[corner][end], rel=0.03)


# tank amplitude of the same runs, half the peak-to-peak of v(tkp,tkn) over the last 10 ns
TRANSIENT_SWING = {"tt": (1.45, 1.56), "ss_cold": (1.52, 1.63), "ss_hot": (1.49, 1.61), "ff_hot": (1.37, 1.48)}


@pytest.mark.parametrize("corner", list(TRANSIENT_SWING))
def test_the_hand_sized_swing_is_near_its_transient(model, hand, corner):
    # The model's tank loss reads high, so its swing reads 11 % to 27 % low; 30 % still catches a factor of 2.
    for end in (0, 1):
        assert hand[f"swing.{corner}.{end}"] == pytest.approx(TRANSIENT_SWING[corner][end], rel=0.3)


# PASSIVES

@pytest.mark.parametrize("capacitance", [20e-15, 0.5e-12, 6e-12])
def test_cap_side_gives_the_capacitance_back(capacitance):
    side = size.cap_side(capacitance)
    drawn = design.CapCmim(width=side, length=side).capacitance_ff * 1e-15
    assert drawn == pytest.approx(capacitance, rel=2e-3, abs=0.05e-15)


def test_rppd_length_inverts_the_resistance():
    tt = lmv.corners(ROOT / "signoff" / "lmv.limits.toml")["tt"]
    for resistance, width in ((250.0, 2.0), (1400.0, 2.0), (500.0, 1.0)):
        length = size.rppd_length(resistance, width)
        assert lmv.rppd(length, width, tt) == pytest.approx(resistance, rel=2e-3)


def test_rppd_against_ngspice(tmp_path):
    # the kit's rppd of 2 um by 5 um at ss_hot (res_wcs, 85 C), from an .op of the kit's own card
    corner = lmv.corners(ROOT / "signoff" / "lmv.limits.toml")["ss_hot"]
    deck = "\n".join([
        "rppd of 2 um by 5 um", ".lib cornerRES.lib res_wcs", ".temp 85", "V1 a 0 1", "XR a 0 0 rppd w=2e-6 l=5e-6",
        ".control", "set num_threads=1", "op", "let resistance = -1 / i(v1)", "print resistance", ".endc", ".end", ""])
    spice_run.prepare(tmp_path, deck)
    result = spice_run.run(tmp_path)
    assert result.returncode == 0, result.log[-2000:]
    measured = spice_run.values(result.log, ["resistance"])["resistance"]
    assert lmv.rppd(5.0, 2.0, corner) == pytest.approx(measured, rel=0.03)


@pytest.mark.parametrize("corner", ["tt", "ss_cold", "ss_hot", "ff_hot"])
def test_the_current_gain_of_q1_is_the_model_s(tmp_path, corner):
    found = lmv.corners(ROOT / "signoff" / "lmv.limits.toml")[corner]
    deck = (spice_run.CASES / "gp" / "beta.spice").read_text().format(passives=found.passives,
                                                                      celsius=f"{found.celsius:g}")
    spice_run.prepare(tmp_path, deck)
    result = spice_run.run(tmp_path)
    assert result.returncode == 0, result.log[-2000:]
    base_current = spice_run.values(result.log, ["base_current"])["base_current"]
    assert 2.4e-3 / base_current == pytest.approx(lmv.BETA[corner], rel=0.02)


# POSYNOMIALS

def test_posy_arithmetic():
    x, y = Posy.variable("x"), Posy.variable("y")
    form = (x + 2 * y) ** 2 / x
    assert sorted((round(c, 12), tuple(sorted(p.items()))) for c, p in form.items()) == sorted([
        (1.0, (("x", 1.0),)), (4.0, (("y", 1.0),)), (4.0, (("x", -1.0), ("y", 2.0)))])


@pytest.mark.parametrize("operation", [
    lambda x, y: x - y,
    lambda x, y: 1 / (x + y),
    lambda x, y: (x + y) ** 0.5,
    lambda x, y: x * -1.0,
])
def test_what_is_not_a_posynomial_is_refused(operation):
    with pytest.raises(PosyError):
        operation(Posy.variable("x"), Posy.variable("y"))


def test_from_sympy_refuses_a_negative_term():
    import sympy

    a, b = sympy.symbols("a b", positive=True)
    assert from_sympy(a + b, {"a": 2.0, "b": 3.0}) == 5.0
    with pytest.raises(PosyError):
        from_sympy(a - b, {"a": Posy.variable("a"), "b": Posy.variable("b")})


# THE SIZED INSTANCE

def test_the_counts_round_to_legal_values(model):
    values = {variable.name: (variable.low + variable.high) / 2 for variable in model.variables}
    values.update(tank_turns=4.9, ls_turns=2.4, emitters=7.6, ls_width=6.0, tank_width=6.0)
    counts = size.rounded_counts(model, values)
    assert counts["tank_turns"] == 4.0 and counts["ls_turns"] == 2.0 and counts["emitters"] == 8.0


def test_a_missing_limit_table_fails(tmp_path):
    with pytest.raises(lmv.ModelError, match="cannot read"):
        lmv.limits(tmp_path / "missing.toml")


# PREDICTION COMPARISON

@pytest.mark.parametrize("predicted, simulated, miss", [
    (23.0, 20.0, False), (23.01, 20.0, True), (17.0, 20.0, False), (16.99, 20.0, True),
    (20.0, 23.01, True), (20.0, 16.99, True),
])
def test_a_gap_just_past_3_db_either_way_is_a_miss(predicted, simulated, miss):
    from mamlog.gp import report

    assert report.compare("gain", "ss_hot", predicted, simulated).miss == miss


def test_misses_are_listed_in_the_order_given():
    from mamlog.gp import report

    rows = [report.compare("gain", "tt", 30.0, 20.0), report.compare("gain", "ss_hot", 21.0, 20.0),
            report.compare("NF", "tt", 1.0, 5.0)]
    assert report.misses(rows) == ["gain at tt: predicted 30.00 dB, ngspice 20.00 dB",
                                   "NF at tt: predicted 1.00 dB, ngspice 5.00 dB"]
    assert report.misses(rows[::-1]) == ["NF at tt: predicted 1.00 dB, ngspice 5.00 dB",
                                         "gain at tt: predicted 30.00 dB, ngspice 20.00 dB"]


@pytest.mark.parametrize("predicted, simulated", [(None, 20.0), (20.0, None), (float("nan"), 20.0),
                                                  (20.0, float("inf"))])
def test_a_missing_value_can_not_be_compared(predicted, simulated):
    from mamlog.gp import report

    with pytest.raises(ValueError, match="can't be compared"):
        report.compare("gain", "tt", predicted, simulated)


# MATCH AND LINEARITY

def test_recast_match_against_a_hand_calculation(model, hand):
    # Re Z_in = R_Lg + R_Ls + g_m L_s / C_in + r_b (C_be / C_in)^2 and Im Z_in = omega (L_g + L_s)
    # - (1 + g_m R_Ls) / (omega C_in), worked from the parts
    from mamlog.gp import report

    point = dict(hand, lg=3.3e-9)
    omega = 2 * math.pi * 2.40e9
    gm, r_b = model.npn(point, "gm", "ss_hot"), model.npn(point, "r_b", "ss_hot")
    l_s = model.spiral(point, "inductor2", "inductance")
    r_ls = model.spiral(point, "inductor2", "resistance")
    c_be = model.npn(point, "c_be", "ss_hot")
    c_in = c_be + 1.1 * point["c_ex"]
    resistance = 2 * math.pi * 2.44e9 * 3.3e-9 / 30 + r_ls + gm * l_s / c_in + r_b * (c_be / c_in) ** 2
    reactance = omega * (3.3e-9 + l_s) - (1 + gm * r_ls) / (omega * c_in)
    gamma = (complex(resistance, reactance) - 50) / (complex(resistance, reactance) + 50)
    assert model.input_resistance(point, "ss_hot") == pytest.approx(resistance, rel=1e-9)
    assert report.s11(model, point, "ss_hot", 2.40e9) == pytest.approx(20 * math.log10(abs(gamma)), abs=1e-9)


@pytest.mark.parametrize("corner, bias", [("tt", 0.846), ("ss_hot", 0.832)])
def test_input_impedance_against_ngspice(tmp_path, model, hand, corner, bias):
    # lmv_gm of the hand-sized design in an .ac at 2.44 GHz with its collector on 0.6 V; the model at the
    # same current must agree within 10 % in each part, which catches a factor of 2 or a lost r_b share
    from mamlog import netlist, spiral

    found = model.corners[corner]
    deck = (spice_run.CASES / "gp" / "zin.spice").read_text().format(passives=found.passives,
                                                                     celsius=f"{found.celsius:g}", bias=bias)
    cell = spiral.with_coupling(netlist.cell_text(BASE, "lmv_gm"))
    spice_run.prepare(tmp_path, deck, {"lmv_gm.spice": cell, "spiral.spice": (ROOT / "models" / "spiral.spice").read_text()})
    result = spice_run.run(tmp_path)
    assert result.returncode == 0, result.log[-2000:]
    read = spice_run.values(result.log, ["collector", "resistance", "reactance"])
    point = size.complete(model, dict(size.independent(model, hand), i_b=read["collector"], v_ce=0.6, lg=0.1e-9))
    inductive, capacitive = model.input_reactance_terms(point, corner, 2.44e9)
    resistance = model.input_resistance(point, corner) - model.omega() * point["lg"] / lmv.LG_QUALITY
    reactance = inductive - model.omega() * point["lg"] - capacitive
    print(f"\n{corner}: ngspice {read['resistance']:.2f} {read['reactance']:+.2f}j ohm at "
          f"{read['collector'] * 1e3:.3f} mA, model {resistance:.2f} {reactance:+.2f}j ohm")
    assert resistance == pytest.approx(read["resistance"], rel=0.1)
    assert reactance == pytest.approx(read["reactance"], rel=0.1)


@pytest.mark.parametrize("scale, broken", [(0.999, True), (1.001, False)])
def test_the_linearity_bound_just_past_its_limit(model, hand, scale, broken, monkeypatch):
    # set the bound a hair under and over the hand point's own G_m / I_C, in both directions
    ratio = model.transconductance(hand, "tt") / hand["i_b"]
    monkeypatch.setattr(lmv, "LINEARITY", ratio * scale)
    row = next(row for row in model.constraints(hand) if row[0].startswith("G_m <=") and row[0].endswith("at tt"))
    assert (row[1] > row[2]) == broken


@pytest.mark.parametrize("row", ["conv_gain", "nf_lna", "supply_current", "tune_low", "tune_high", "phase_noise"])
def test_a_limit_table_without_a_row_the_gp_needs_fails(tmp_path, row):
    head, *blocks = (ROOT / "signoff" / "lmv.limits.toml").read_text().split("[[spec]]")
    kept = [block for block in blocks if f'name = "{row}"' not in block]
    assert len(kept) == len(blocks) - 1
    path = tmp_path / "lmv.limits.toml"
    path.write_text(head + "".join("[[spec]]" + block for block in kept))
    with pytest.raises(lmv.ModelError, match=row):
        lmv.Model(FITS, constant_factor(), BASE, lmv.corners(path), lmv.limits(path))


def test_a_spec_row_without_a_name_fails(tmp_path):
    path = tmp_path / "lmv.limits.toml"
    path.write_text((ROOT / "signoff" / "lmv.limits.toml").read_text() + '\n[[spec]]\nfigure = "x.y"\nmax = 1\n')
    with pytest.raises(lmv.ModelError, match="without a name"):
        lmv.limits(path)
