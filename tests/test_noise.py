import math
import re

import pytest
import sympy

import spice_run
from mamlog import noise
from mamlog.noise import (C_be, C_ex, C_gs, C_gs45, C_in, C_sp, C_v, I_B, K_23, K_B, L_g, L_s, L_tank, R_L, R_Lg,
                          R_Ls, R_s, R_sp, R_sub, R_v, T, V_LO, Z_tank, alpha, beta, delta, f_off, g_m, g_m2, g_m3,
                          g_m45, gamma, omega, r_b, r_g, r_g23)

CASES = spice_run.CASES / "noise"
NF_TOLERANCE = 0.10  # of F - 1, against ngspice; the run on the deck's point gave -5.6 %

# printed forms of the thesis, with R_T and L_gs of equations 27 and 28
R_T = R_s + R_Ls + R_Lg + r_g
L_GS = L_s + L_g
RESONANCE = {L_g: 1 / (omega**2 * C_gs) - L_s}  # equation 29
MATCH_GAIN = (R_T * C_gs + g_m * L_s)**2  # of equations 37 and 43


def same(derived, printed):
    return sympy.simplify(derived - printed) == 0


@pytest.fixture(scope="module")
def signed():
    return noise.lna_signed()


@pytest.fixture(scope="module")
def worst():
    return noise.lna_worst()


# THESIS, LNA

def test_node_equations_give_equations_6_16_18_and_19():
    gain, ratio = noise._input_stage(r_g, 0, C_gs)
    s = sympy.I * omega
    impedance = R_Lg + s * L_g + r_g + 1 / (s * C_gs) + R_Ls + s * L_s + g_m / (s * C_gs) * (R_Ls + s * L_s)
    printed_gain = g_m / (s * C_gs) / (R_s + impedance)
    assert sympy.cancel(gain - printed_gain) == 0
    printed_x = 1 - (R_Ls + s * L_s) / (s * C_gs) * g_m / (R_s + impedance)
    printed_y = printed_gain * (R_s + r_g + R_Lg + s * L_g + R_Ls + s * L_s)
    assert sympy.cancel(ratio[noise.I_OUT] * gain - printed_x) == 0
    assert sympy.cancel(-ratio[noise.I_SHUNT] * gain - printed_y) == 0
    found = noise.thesis_lna().terms
    assert same(found["R_Lg"] + found["R_Ls"] + found["r_g"], (R_Lg + R_Ls + r_g) / R_s)


def test_lna_derivation_gives_equation_30_term_by_term():
    found = noise.thesis_lna().terms
    scale = omega**2 * C_gs**2 * R_s * gamma / g_m
    printed = {
        "drain": scale / alpha * (R_T / R_s)**2,
        "gate": scale * (R_T**2 + omega**2 * L_GS**2) / R_s**2 * alpha * delta / (5 * gamma),
        "correlation": -scale * sympy.Rational("0.79") * (R_T / R_s)**2 * sympy.sqrt(delta / (5 * gamma)),
    }
    for name, term in printed.items():
        assert same(found[name], term.subs(RESONANCE)), name
    assert 2 * abs(noise.CORRELATION) == sympy.Rational("0.79")


def test_gate_term_of_equation_26_lacks_the_5_gamma_of_equation_23():
    found = noise.thesis_lna().terms["gate"]
    scale = omega**2 * C_gs**2 * R_s * gamma / g_m
    printed = (scale * (R_T**2 + omega**2 * L_GS**2) / R_s**2 * alpha * delta).subs(RESONANCE)
    assert not same(found, printed)
    assert same(found * 5 * gamma, printed)


# THESIS, MIXER, VCO AND DSB

def test_equation_33_from_the_common_source_node():
    assert same(noise._switching_pair(), 16 * gamma * g_m3 * g_m2 / (g_m3 + g_m2))


def test_gain_at_the_match_of_equation_4():
    assert same(noise._matched_gain_squared(r_g, C_gs), g_m**2 / (omega**2 * MATCH_GAIN))


def printed_mixer():
    scale = sympy.pi * omega**2 * MATCH_GAIN / (g_m**2 * R_s * V_LO)
    return {"switching pair": scale * gamma * I_B,
            "gate resistance": scale * sympy.Rational("1.16") * r_g23 * sympy.sqrt(K_23 * I_B**3)}


def printed_vco():
    scale = sympy.pi**2 * omega**2 * MATCH_GAIN / (2 * g_m**2 * R_s)
    return {"cross pair": scale * gamma * g_m45 / alpha,
            "LO port": scale * sympy.Rational("1.16") * Z_tank * sympy.sqrt(K_23 * I_B**3) / (sympy.pi * V_LO),
            "tank loss": scale * R_L * g_m45**2}


@pytest.mark.parametrize("derive, printed", [(noise.thesis_mixer, printed_mixer), (noise.thesis_vco, printed_vco)],
                         ids=["equation 37", "equation 43"])
def test_stage_term_by_term(derive, printed):
    found = derive()
    assert set(found.terms) == set(printed())
    for name, term in printed().items():
        assert same(found.terms[name], term), name
    assert same(found.expression, 1 + sum(printed().values()))


def test_equation_10_term_by_term():
    found = noise.thesis_dsb()
    scale = omega**2 * C_gs**2 * R_s * gamma / g_m
    lna = ((R_Lg + R_Ls + r_g) / R_s + scale * ((R_T / R_s)**2 / alpha
           + (R_T**2 + omega**2 * L_GS**2) / R_s**2 * alpha * delta / (5 * gamma)
           - sympy.Rational("0.79") * (R_T / R_s)**2 * sympy.sqrt(delta / (5 * gamma)))).subs(RESONANCE)
    printed = {"LNA": lna, "mixer": sum(printed_mixer().values()), "VCO": sum(printed_vco().values())}
    for name, term in printed.items():
        assert same(found.terms[name], term), name
    assert same(found.expression, 1 + sum(printed.values()))


# THESIS, PHASE NOISE

def test_equation_56_term_by_term():
    found = noise.thesis_phase_noise().terms
    branch_inductance, branch_loss = L_tank / 2, R_sp / 2  # L and R_L of one branch, equation 48
    charge = V_LO / (omega**2 * L_tank)
    scale = 4 * K_B * T / (16 * sympy.pi**2 * f_off**2 * charge**2)
    printed = {
        "spiral": scale * (branch_loss / (omega**2 * branch_inductance) + omega**2 * C_sp**2 * R_sub) / 2,
        "varactor": scale * omega**2 * C_v**2 * R_v / 2,
        "drain": scale * g_m45 / alpha,
        "gate": scale * delta * alpha / 5 * omega**2 * C_gs45**2 / g_m45,
    }
    for name in ("varactor", "gate"):
        assert same(found[name], printed[name]), name
    assert not same(found["spiral"], printed["spiral"])
    conductance = scale * (branch_loss / (omega**2 * branch_inductance**2) + omega**2 * C_sp**2 * R_sub) / 2
    assert same(found["spiral"], conductance)
    assert same(found["drain"], gamma * printed["drain"])


# Q1, SIGNED AGAINST NGSPICE

@pytest.fixture(scope="module")
def point(tmp_path_factory):
    """Q1's stage in tests/cases/noise/q1.spice, run once: its elements, operating point and noise."""
    folder = tmp_path_factory.mktemp("noise")
    spice_run.prepare(folder, (CASES / "q1.spice").read_text())
    result = spice_run.run(folder)
    assert result.returncode == 0, result.log
    names = ["collector", "base", "transconductance", "base_emitter", "inner_base", "outer_base", "emitter",
             "r_source", "l_gate", "r_gate", "c_ex", "l_emitter", "r_emitter", "input_real", "input_imag",
             "noise_frequency", "total", "source", "lg_loss", "ls_loss", "rb_outer", "rb_inner", "re_noise",
             "base_shot", "collector_shot", "rbp_noise"]
    found = spice_run.values(result.log, names)
    celsius = {float(value) for value in re.findall(r"Doing analysis at TEMP = ([-\d.]+)", result.log)}
    assert len(celsius) == 1, f"analysis temperatures {celsius}"
    found["kelvin"] = celsius.pop() + 273.15
    found["cpu_seconds"] = result.cpu_seconds
    return found


def stage_values(found):
    """The values of lna_signed at the run's point, the device's r_e counted in R_Ls."""
    return dict(omega=2 * math.pi * found["noise_frequency"], R_s=found["r_source"], R_Lg=found["r_gate"],
                L_g=found["l_gate"], R_Ls=found["r_emitter"] + found["emitter"], L_s=found["l_emitter"],
                g_m=found["transconductance"], beta=found["collector"] / found["base"], C_be=found["base_emitter"],
                C_ex=found["c_ex"], r_b=found["outer_base"] + found["inner_base"])


def gp_values(values):
    found = {name: values[name] for name in noise.LNA_NAMES if name in values}
    found["C_in"] = values["C_be"] + values["C_ex"]
    return found


def term_values(result, values):
    return {name: noise.evaluate(term, {str(symbol): values[str(symbol)] for symbol in term.free_symbols})
            for name, term in result.terms.items()}


def test_signed_against_ngspice(point):
    assert point["collector"] == pytest.approx(2.4e-3, rel=0.02)
    assert point["noise_frequency"] == pytest.approx(2.44e9)
    heat = point["kelvin"] / noise.T0
    measured = {name: heat * (point[name] / point["source"])**2
                for name in ("lg_loss", "ls_loss", "rb_outer", "rb_inner", "re_noise", "base_shot", "collector_shot",
                             "rbp_noise")}
    measured_factor = heat * (point["total"]**2 - point["source"]**2) / point["source"]**2
    signed = noise.lna_signed(point["kelvin"])
    values = stage_values(point)
    derived = term_values(signed, values)
    derived_factor = signed(**values) - 1
    error = derived_factor / measured_factor - 1
    print(f"\nQ1 at {point['collector'] * 1e3:.3f} mA, Z_in {point['input_real']:.1f} {point['input_imag']:+.1f}j ohm, "
          f"{point['cpu_seconds']:.2f} s of CPU: F - 1 {derived_factor:.4f} derived, {measured_factor:.4f} ngspice "
          f"({100 * error:+.1f} %), NF {10 * math.log10(1 + derived_factor):.3f} dB and "
          f"{10 * math.log10(1 + measured_factor):.3f} dB")
    print("derived: " + ", ".join(f"{name} {value:.4f}" for name, value in derived.items()))
    print("ngspice: " + ", ".join(f"{name} {value:.4f}" for name, value in measured.items()))
    assert abs(error) <= NF_TOLERANCE
    assert derived["R_Lg"] == pytest.approx(measured["lg_loss"], rel=0.01)


def test_signed_fails_the_comparison_when_doubled(point):
    signed = noise.lna_signed(point["kelvin"])
    values = stage_values(point)
    heat = point["kelvin"] / noise.T0
    measured = heat * (point["total"]**2 - point["source"]**2) / point["source"]**2
    assert abs(2 * (signed(**values) - 1) / measured - 1) > NF_TOLERANCE
    assert abs((signed(**values) - 1) / (2 * measured) - 1) > NF_TOLERANCE


# Q1, SIGNED AND WORST

def test_v_n_and_i_n_give_the_shot_noise_of_the_circuit(signed):
    _, ratio = noise._input_stage(r_b, C_ex, C_be)
    shot = (noise._squared(ratio[noise.I_SHUNT]) * 2 * g_m / beta
            + noise._squared(ratio[noise.I_OUT]) * 2 * g_m) / (4 * R_s)
    transistor = signed.terms["v_n"] + signed.terms["i_n"] + signed.terms["correlation"]
    assert sympy.expand(transistor - shot) == 0
    assert same(signed.expression, 1 + sum(signed.terms.values()))


def varied(point):
    """The run's point, then points beside it with one value moved up or down at a time."""
    values = stage_values(point)
    yield values
    for name, factor in (("g_m", 0.5), ("g_m", 2.0), ("C_ex", 0.5), ("C_ex", 2.0), ("L_g", 0.8), ("L_g", 1.25),
                         ("r_b", 3.0), ("beta", 0.3), ("L_s", 2.0), ("omega", 0.9)):
        yield dict(values, **{name: values[name] * factor})


def test_worst_bounds_signed_at_the_point_and_beside_it(point, signed, worst):
    for values in varied(point):
        assert worst(**gp_values(values)) >= signed(**values), values


def test_gap_is_twice_the_correlation_where_it_alone_is_bounded(point, signed, worst):
    moved = {name: term.subs({C_ex: 0, C_be: C_in}) for name, term in signed.terms.items()}
    for name, term in worst.terms.items():
        wanted = -moved[name] if name == "correlation" else moved[name]
        assert sympy.expand(term - wanted) == 0, name
    assert sympy.expand(sum(worst.bounded) - moved["correlation"]) == 0
    values = gp_values(stage_values(point))
    correlation = term_values(noise.Result("moved", 0, moved), values)["correlation"]
    assert correlation < 0
    moved_factor = noise.evaluate(sum(moved.values()), values)
    assert worst(**values) - 1 - moved_factor == pytest.approx(2 * abs(correlation), rel=1e-9)
    print(f"\nat the run's point and T0: F - 1 of the moved circuit {moved_factor:.4f}, its correlation "
          f"{correlation:.4f}, worst {worst(**values) - 1:.4f}, signed {signed(**stage_values(point)) - 1:.4f}")


def test_worst_uses_no_resonance_and_no_other_turn(worst):
    assert worst.bounded == (-C_in * L_g * omega**2 / (R_s * g_m), -C_in * L_s * omega**2 / (R_s * g_m))


# POSYNOMIALS FOR THE GP

@pytest.mark.parametrize("result, names, constant", [
    (noise.lna_worst, noise.LNA_NAMES, 1),
    (noise.mixer, noise.STAGE_NAMES, 1),
    (noise.vco, noise.STAGE_NAMES, 1),
    (noise.objective, noise.LNA_NAMES + noise.STAGE_NAMES, 1),
    (noise.phase_noise, noise.PHASE_NAMES, 0),
], ids=["lna_worst", "mixer", "vco", "objective", "phase_noise"])
def test_gp_forms_are_posynomials_in_the_gp_symbols(result, names, constant):
    found = result()
    pairs = noise.monomials(found.expression - constant, names)
    assert pairs and all(coefficient > 0 for coefficient, _ in pairs)
    assert all(set(exponents) <= set(names) for _, exponents in pairs)
    assert all(symbol.is_positive for symbol in found.expression.free_symbols)


def test_a_symbol_the_gp_does_not_know_fails(signed):
    with pytest.raises(noise.NoiseError, match="C_be, C_ex are not known to the GP"):
        noise.monomials(signed.expression - 1, noise.LNA_NAMES)
    with pytest.raises(noise.NoiseError, match="L_g, beta are not known to the GP"):
        noise.monomials(noise.lna_worst().expression - 1, noise.STAGE_NAMES)


def test_a_negative_or_garbled_term_fails(signed):
    moved = signed.terms["correlation"].subs({C_ex: 0, C_be: C_in})
    with pytest.raises(noise.NoiseError, match="not a positive number"):
        noise.monomials(moved, noise.LNA_NAMES)
    with pytest.raises(noise.NoiseError, match="not a monomial"):
        noise.monomials(R_s / (R_s + r_b), noise.LNA_NAMES)


@pytest.mark.parametrize("first, second", [(R_s, r_b), (r_b, R_s)])
def test_bound_turns_the_negative_monomial_in_either_order(first, second):
    kept, turned = noise._bound(first - second)
    assert kept == first + second
    assert turned == (-second,)


# NUMBERS

def test_evaluate_takes_exactly_the_free_symbols_as_positive_floats():
    expression = R_s / r_b
    assert noise.evaluate(expression, {"R_s": 50.0, "r_b": 1e-300}) == pytest.approx(5e301)
    for values, message in [({"R_s": 50.0}, "no value of r_b"),
                            ({"R_s": 50.0, "r_b": 1.0, "g_m": 1.0}, "g_m is not in the expression"),
                            ({"R_s": 50.0, "r_b": 0.0}, "r_b = 0.0 is not"),
                            ({"R_s": -50.0, "r_b": 1.0}, "R_s = -50.0 is not"),
                            ({"R_s": math.nan, "r_b": 1.0}, "R_s = nan is not"),
                            ({"R_s": math.inf, "r_b": 1.0}, "R_s = inf is not"),
                            ({"R_s": True, "r_b": 1.0}, "R_s = True is not"),
                            ({"R_s": "50", "r_b": 1.0}, "R_s = '50' is not")]:
        with pytest.raises(noise.NoiseError, match=message):
            noise.evaluate(expression, values)


def test_circuit_temperature_scales_every_term(worst):
    hot = noise.lna_worst(358.15)
    for name, term in worst.terms.items():
        assert sympy.expand(hot.terms[name] - term * sympy.Rational("358.15") / 290) == 0, name
    for temperature in (0, -1.0, math.nan, math.inf, "300", True):
        with pytest.raises(noise.NoiseError, match="temperature"):
            noise.lna_signed(temperature)
