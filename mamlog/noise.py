import functools
import math
import numbers
from dataclasses import dataclass, field
from types import MappingProxyType

import sympy

# Equation, figure and section numbers are those of the thesis "Design of an LMV (LNA-Mixer-VCO) cell for radio
# frequency applying geometric programming".

# CONSTANTS

K_B = sympy.Rational("1.380649e-23")  # J/K
T0 = 290  # K, reference of the noise figure
CORRELATION = -sympy.Rational("0.395") * sympy.I  # c, section III-B.1
ALPHA = sympy.Rational("0.8")  # g_m / g_d0, section III-B.1
GAMMA = sympy.Rational(2, 3)  # long-channel value, as the thesis gives none
DELTA = sympy.Rational(4, 3)  # long-channel value, as the thesis gives none
GAMMA_RMS_SQUARED = sympy.Rational("0.5")  # section III-C
MIXER_GAIN = 2 / sympy.pi  # equation 7

# SYMBOLS

LNA_NAMES = ("omega", "R_s", "R_Lg", "R_Ls", "r_b", "g_m", "C_in", "L_s", "L_g", "beta")
STAGE_NAMES = ("omega", "R_s", "R_Lg", "R_Ls", "r_b", "g_m", "C_in", "L_s", "V_LO", "I_B", "gamma", "r_g23", "K_23",
               "g_m45", "alpha", "Z_tank", "R_L")
PHASE_NAMES = ("T", "f_off", "V_LO", "omega", "L_tank", "R_sp", "C_sp", "R_sub", "C_v", "R_v", "g_m45", "alpha",
               "delta", "C_gs45")
OTHER_NAMES = ("C_be", "C_ex", "C_gs", "r_g", "g_m2", "g_m3")
SYMBOLS = {name: sympy.Symbol(name, positive=True)
           for name in dict.fromkeys(LNA_NAMES + STAGE_NAMES + PHASE_NAMES + OTHER_NAMES)}

omega, R_s, R_Lg, R_Ls, r_b, g_m, C_in, L_s, L_g, beta = (SYMBOLS[name] for name in LNA_NAMES)
V_LO, I_B, gamma, r_g23, K_23, g_m45, alpha, Z_tank, R_L = (SYMBOLS[name] for name in STAGE_NAMES[8:])
T, f_off, L_tank, R_sp, C_sp, R_sub, C_v, R_v, delta, C_gs45 = (
    SYMBOLS[name] for name in ("T", "f_off", "L_tank", "R_sp", "C_sp", "R_sub", "C_v", "R_v", "delta", "C_gs45"))
C_be, C_ex, C_gs, r_g, g_m2, g_m3 = (SYMBOLS[name] for name in OTHER_NAMES)

# sources and impedances of the input stage
EMF, E_LG, E_SERIES, E_LS, I_SHUNT, I_OUT = sympy.symbols("emf e_Lg e_series e_Ls i_shunt i_out")
Z_SOURCE, Z_SERIES, Y_OUTER, Y_INNER, Z_EMITTER = sympy.symbols("Z_source Z_series Y_outer Y_inner Z_emitter")

# large-signal G of the switching pair, as the thesis takes it from its reference [11]
PAIR_CONDUCTANCE = 2 * I_B / (sympy.pi * V_LO)  # equation 34
PAIR_CONDUCTANCE_SQUARED = sympy.Rational("4.64") * sympy.sqrt(K_23 * I_B**3) / (2 * sympy.pi * V_LO)  # 36 and 42


class NoiseError(ValueError):
    pass


@dataclass(frozen=True)
class Result:
    """A noise factor or a phase noise, whole and by term, callable with plain floats by symbol name.

    The terms of a noise factor add up to the expression less one, those of a phase noise to the expression.
    bounded holds each monomial whose sign was turned to make a posynomial, as it was before the turn.
    """

    name: str
    expression: sympy.Expr
    terms: MappingProxyType
    bounded: tuple = field(default=())

    def __call__(self, **values):
        return evaluate(self.expression, values)


# NUMBERS AND MONOMIALS

def evaluate(expression, values):
    """The value of an expression at plain floats by symbol name, every free symbol given and no other."""
    symbols = sorted(expression.free_symbols, key=str)
    names = [str(symbol) for symbol in symbols]
    unknown = sorted(set(values) - set(names))
    if unknown:
        raise NoiseError(f"{', '.join(unknown)} {'is' if len(unknown) == 1 else 'are'} not in the expression, "
                         f"which takes {', '.join(names)}")
    missing = [name for name in names if name not in values]
    if missing:
        raise NoiseError(f"no value of {', '.join(missing)}")
    for name in names:
        value = values[name]
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value) or value <= 0:
            raise NoiseError(f"{name} = {value!r} is not a positive finite number")
    return float(_numeric(expression, tuple(symbols))(*(float(values[name]) for name in names)))


@functools.cache
def _numeric(expression, symbols):
    return sympy.lambdify(symbols, expression, "math")


def monomials(expression, names):
    """A posynomial as (coefficient, {name: exponent}) pairs for the GP, whose variables are names.

    A symbol outside names, a term that is not a monomial and a coefficient that is not positive each fail.
    """
    unknown = sorted(str(symbol) for symbol in expression.free_symbols if str(symbol) not in names)
    if unknown:
        raise NoiseError(f"{', '.join(unknown)} {'is' if len(unknown) == 1 else 'are'} not known to the GP, "
                         f"which takes {', '.join(names)}")
    found = []
    for term in sympy.Add.make_args(sympy.expand(expression)):
        coefficient, exponents = sympy.Integer(1), {}
        for factor in sympy.Mul.make_args(term):
            base, exponent = factor.as_base_exp()
            if factor.is_number:
                coefficient *= factor
            elif base.is_Symbol and exponent.is_number:
                exponents[str(base)] = exponents.get(str(base), 0.0) + float(exponent)
            else:
                raise NoiseError(f"{term} is not a monomial")
        if not (coefficient.is_extended_real and coefficient.is_positive):
            raise NoiseError(f"{term} has the coefficient {sympy.N(coefficient, 6)}, not a positive number")
        found.append((float(coefficient), exponents))
    return found


def _bound(expression):
    """The expression with the sign of each negative monomial turned, and those monomials as they were."""
    kept, turned = [], []
    for term in sympy.Add.make_args(sympy.expand(expression)):
        if term.as_coeff_Mul()[0].is_negative:
            turned.append(term)
            term = -term
        kept.append(term)
    return sympy.Add(*kept), tuple(turned)


def _squared(expression):
    return sympy.expand(expression * sympy.conjugate(expression))


def _real(expression):
    return sympy.expand((expression + sympy.conjugate(expression)) / 2)


def _temperature_ratio(temperature):
    """T / T0, exact: the circuit's own noise is at its temperature and the source's at T0."""
    if isinstance(temperature, bool) or not isinstance(temperature, numbers.Real) or not math.isfinite(temperature) \
            or temperature <= 0:
        raise NoiseError(f"temperature = {temperature!r} K is not a positive finite number")
    return sympy.Rational(repr(float(temperature))) / T0


def _result(name, terms, constant=1, bounded=()):
    return Result(name, constant + sympy.Add(*terms.values()), MappingProxyType(terms), bounded)


# results are cached, so their terms are read-only views
_kept = functools.lru_cache(maxsize=None, typed=True)


# INPUT STAGE

@functools.cache
def _stage():
    """Gain of the input stage and the transfer of each of its sources relative to the EMF.

    The EMF drives Z_source (R_s, L_g and R_Lg) into the pin. Z_series (r_g or r_b) joins the pin to the inner
    node, Y_outer (C_ex) the pin to the emitter, Y_inner (C_gs or C_be) the inner node to the emitter, and
    Z_emitter (L_s with R_Ls) the emitter to ground. g_m acts on the inner node to the emitter and its current
    flows into the shorted output. I_SHUNT flows from the inner node to the emitter and I_OUT from the output to
    the emitter.
    """
    pin, base, emitter = sympy.symbols("v_pin v_base v_emitter")
    control = base - emitter
    into_pin = (EMF + E_LG - pin) / Z_SOURCE
    through = (pin + E_SERIES - base) / Z_SERIES
    into_outer = Y_OUTER * (pin - emitter)
    equations = [
        into_pin - into_outer - through,
        through - Y_INNER * control - I_SHUNT,
        into_outer + Y_INNER * control + I_SHUNT + g_m * control + I_OUT - (emitter - E_LS) / Z_EMITTER,
    ]
    solved = sympy.solve(equations, [pin, base, emitter], dict=True)[0]
    output = sympy.expand((g_m * control + I_OUT).subs(solved))
    gain = sympy.factor(sympy.diff(output, EMF))
    ratios = {source: sympy.factor(sympy.diff(output, source) / gain)
              for source in (E_LG, E_SERIES, E_LS, I_SHUNT, I_OUT)}
    return gain, ratios


def _input_stage(series, outer, inner):
    """Gain, and each source's transfer over it, of the stage with these elements at omega."""
    s = sympy.I * omega
    values = {Z_SOURCE: R_s + R_Lg + s * L_g, Z_SERIES: series, Y_OUTER: s * outer, Y_INNER: s * inner,
              Z_EMITTER: R_Ls + s * L_s}
    gain, ratios = _stage()
    return gain.subs(values), {source: sympy.expand(ratio.subs(values)) for source, ratio in ratios.items()}


def _matched_gain_squared(series, capacitance):
    """|G_LNA|^2 of figure 5 at the match of equation 4, omega^2 (L_g + L_s) C = 1 + g_m R_Ls."""
    gain, _ = _input_stage(series, 0, capacitance)
    matched = sympy.cancel(gain.subs(L_g, (1 + g_m * R_Ls) / (omega**2 * capacitance) - L_s))
    return sympy.factor(sympy.cancel(_squared(matched)))


# THESIS, LNA

@_kept
def thesis_lna():
    """F_LNA of figure 5 by term (equations 12 to 25), under the resonance condition of equation 29.

    The terms are those of R_Lg, R_Ls and r_g (equation 16), of the drain and the gate noise, and of their
    correlation (equation 20) with c = -j0.395. The gate noise flows into the gate, the sense that gives y of
    equation 19. Equation 29, omega^2 (L_g + L_s) C_gs = 1, takes L_g out, and the result is equation 30 term by
    term, its 0.79 being 2|c|. The gate term of equation 26 reads alpha delta where the circuit gives
    alpha delta / (5 gamma), the factor that g_g of equation 23 carries, so equation 30 is the consistent one.
    """
    _, ratio = _input_stage(r_g, 0, C_gs)
    x, y = ratio[I_OUT], -ratio[I_SHUNT]  # x and y of equations 18 and 19, over G_LNA
    drain = 4 * gamma * g_m / alpha  # equation 21 over kT
    gate = 4 * delta * omega**2 * C_gs**2 / (5 * g_m / alpha)  # equations 22 and 23 over kT
    source = 4 * R_s  # equation 15 over kT |G_LNA|^2
    terms = {
        "R_Lg": R_Lg / R_s * _squared(ratio[E_LG]),
        "R_Ls": R_Ls / R_s * _squared(ratio[E_LS]),
        "r_g": r_g / R_s * _squared(ratio[E_SERIES]),
        "drain": _squared(x) * drain / source,
        "gate": _squared(y) * gate / source,
        "correlation": 2 * _real(sympy.conjugate(x) * y * CORRELATION) * sympy.sqrt(drain * gate) / source,
    }
    resonance = {L_g: 1 / (omega**2 * C_gs) - L_s}
    return _result("F_LNA", {name: sympy.simplify(term.subs(resonance)) for name, term in terms.items()})


# THESIS, MIXER AND VCO

def _switching_pair():
    """Mean square over kT of i_N2 - i_N3 (equations 31 to 33), solved at the common source node of M2 and M3.

    Q1's collector feeds the node as a current source, so its noise is not counted here, and both gates sit at
    AC ground.
    """
    node, noise2, noise3 = sympy.symbols("v_common i_nd2 i_nd3")
    current2, current3 = noise2 - g_m2 * node, noise3 - g_m3 * node
    common = sympy.solve(current2 + current3, node)[0]
    difference = sympy.expand((current2 - current3).subs(node, common))
    return sympy.factor(difference.coeff(noise2)**2 * 4 * gamma * g_m2
                        + difference.coeff(noise3)**2 * 4 * gamma * g_m3)


def _source_at_output(series, capacitance):
    """The source's noise at the IF output over kT (equation 38), G_LMV = G_LNA * 2 / pi."""
    return 4 * R_s * MIXER_GAIN**2 * _matched_gain_squared(series, capacitance)


def _mixer(series, capacitance, temperature_ratio=1):
    """F_mixer by term (equations 33 to 38).

    The pair's small-signal G of equation 33 gives way to the large-signal one of equation 34. The middle member
    of equation 34, 2 (g_m3 + g_m2) / (g_m3 g_m2), is the reciprocal of the G of equation 33 and is not used.
    """
    pair = _switching_pair()
    conductance = sympy.cancel(pair / (8 * gamma))  # G of equation 33
    source = _source_at_output(series, capacitance)
    terms = {
        "switching pair": sympy.cancel(pair / conductance) * PAIR_CONDUCTANCE / source,  # equation 35
        "gate resistance": 8 * r_g23 * PAIR_CONDUCTANCE_SQUARED / source,  # equation 36
    }
    return _result("F_mixer", {name: sympy.expand(temperature_ratio * term) for name, term in terms.items()})


def _vco(series, capacitance, temperature_ratio=1):
    """F_VCO by term (equations 39 to 43), at IF, where the tank is its inductor's loss R_L.

    Figure 8 is missing from the text, so equation 39 is taken as the sum of the two uncorrelated sources it
    names: the drain noise of one device and R_L's noise through its g_m.
    """
    drain = 4 * gamma * g_m45 / alpha
    tank = 4 * R_L * g_m45**2
    source = _source_at_output(series, capacitance)
    terms = {
        "cross pair": 2 * drain / source,  # equations 39 to 41
        "tank loss": 2 * tank / source,
        "LO port": 4 * Z_tank * PAIR_CONDUCTANCE_SQUARED / source,  # equation 42
    }
    return _result("F_VCO", {name: sympy.expand(temperature_ratio * term) for name, term in terms.items()})


@_kept
def thesis_mixer():
    """F_MIXER of equation 37."""
    return _mixer(r_g, C_gs)


@_kept
def thesis_vco():
    """F_VCO of equation 43."""
    return _vco(r_g, C_gs)


@_kept
def thesis_dsb():
    """F_LMV,DSB of equation 10 from equations 30, 37 and 43."""
    stages = {"LNA": thesis_lna(), "mixer": thesis_mixer(), "VCO": thesis_vco()}
    return _result("F_LMV,DSB", {name: stage.expression - 1 for name, stage in stages.items()})


# PHASE NOISE

def _phase_noise(drain_factor):
    """L{f_off} by term (equations 44 to 55), Gamma_rms^2 = 0.5 for every source.

    i_nd4,5 and i_ng4,5 of equation 45 are the noise of both devices of the pair, and g_m4,5 is that of one
    device, as in equation 46. g_L and g_v are the parallel equivalents of the series losses for a Q well above
    one. The exact conductance of each is smaller by 1 / (1 + 1 / Q^2), so these bound it from above.
    """
    charge = V_LO / (omega**2 * L_tank)  # q_max
    spiral = R_sp / (omega**2 * L_tank**2) + omega**2 * C_sp**2 * R_sub / 2  # g_L, equation 54
    varactor = omega**2 * C_v**2 * R_v / 2  # g_v, equation 55
    gate = omega**2 * C_gs45**2 / (5 * g_m45 / alpha)  # g_g, equation 23
    sources = {  # equation 45 with 52, 53, 21 and 22
        "spiral": 4 * K_B * T * 2 * spiral / 2,
        "varactor": 4 * K_B * T * 2 * varactor / 2,
        "drain": 2 * 4 * K_B * T * drain_factor * g_m45 / alpha / 2,
        "gate": 2 * 4 * K_B * T * delta * gate / 2,
    }
    scale = GAMMA_RMS_SQUARED / (8 * sympy.pi**2 * f_off**2 * charge**2)  # equation 44
    return _result("L{f_off}", {name: sympy.expand(scale * source) for name, source in sources.items()}, 0)


@_kept
def thesis_phase_noise():
    """L{f_off} of equation 56, with gamma kept as a symbol.

    In the thesis's terms L_tank = 2 L (equation 48), R_sp = 2 R_L of one branch, and C_sp and R_sub are C_s and
    R_s of one branch of figure 10(a). Two terms differ from the print. Equations 54 and 56 read R_L / (omega0^2 L),
    which is not a conductance, where the series loss of L is R_L / (omega0^2 L^2) in parallel. The drain term of
    equation 56 reads g_m4,5 / alpha where equation 21 gives gamma g_m4,5 / alpha.
    """
    return _phase_noise(gamma)


@_kept
def phase_noise():
    """L{f_off} for the GP, a posynomial in PHASE_NAMES with gamma = 2/3 (see thesis_phase_noise)."""
    return _phase_noise(GAMMA)


# Q1, THE NPN13G2 TRANSCONDUCTOR

def _hbt_terms(outer, inner, temperature_ratio):
    """F less one of Q1's stage by term.

    The transistor's noise is v_n = i_c / g_m in series with the internal base, where r_b's noise also is, and
    i_n = i_b - j omega C i_c / g_m from the internal base to the emitter, C being the capacitance there. Over kT
    the collector shot noise is 2 g_m and the base shot noise 2 g_m / beta.
    """
    _, ratio = _input_stage(r_b, outer, inner)
    voltage, current = ratio[E_SERIES], ratio[I_SHUNT]
    collector, base = 2 * g_m, 2 * g_m / beta
    admittance = sympy.I * omega * inner
    voltage_density = collector / g_m**2
    current_density = base + _squared(admittance) * collector / g_m**2
    cross_density = sympy.conjugate(-admittance) * collector / g_m**2  # of v_n and i_n conjugated
    source = 4 * R_s
    terms = {
        "R_Lg": R_Lg / R_s * _squared(ratio[E_LG]),
        "R_Ls": R_Ls / R_s * _squared(ratio[E_LS]),
        "r_b": r_b / R_s * _squared(voltage),
        "v_n": _squared(voltage) * voltage_density / source,
        "i_n": _squared(current) * current_density / source,
        "correlation": 2 * _real(voltage * sympy.conjugate(current) * cross_density) / source,
    }
    return {name: sympy.expand(temperature_ratio * term) for name, term in terms.items()}


@_kept
def lna_signed(temperature=T0):
    """F of Q1's stage as drawn at omega, exact, with the circuit at temperature (K) and the source at T0.

    The stage is R_s, then L_g with R_Lg in series, C_ex from the base pin to the emitter, r_b from the pin to
    the internal base, C_be from there to the emitter, g_m, and L_s with R_Ls from the emitter to ground. r_pi
    is left out, as drawn, which lowers F - 1 by 0.4 % at the point of tests/cases/noise/q1.spice. The noise is
    that of R_Lg, R_Ls and r_b, the base shot noise 2 q I_B = 2 kT g_m / beta and the collector shot noise
    2 q I_C = 2 kT g_m. C_ex lies outside r_b, so the correlation term is small here: +0.0072 of an F - 1 of
    0.427 at that point and T0.
    """
    return _result("F_LNA of Q1", _hbt_terms(C_ex, C_be, _temperature_ratio(temperature)))


@_kept
def lna_worst(temperature=T0):
    """F of Q1's stage for the GP, a posynomial in LNA_NAMES, by term.

    C_ex is moved behind r_b, so that C_in = C_be + C_ex sits where C_be is, and the correlation term of that
    circuit, -omega^2 C_in (L_g + L_s) / (g_m R_s), is taken at its worst sign, as the thesis does for equation 30
    in section V-A. No other term of the moved circuit is negative, and no resonance condition is used. At the
    point of tests/cases/noise/q1.spice and T0, with the device's r_e counted in R_Ls, the move raises F - 1 from
    0.427 to 0.536, and the turned sign adds 2 omega^2 C_in (L_g + L_s) / (g_m R_s), 0.519 there, to give 1.055.
    """
    found = {}
    bounded = ()
    for name, term in _hbt_terms(0, C_in, _temperature_ratio(temperature)).items():
        found[name], turned = _bound(term)
        bounded += turned
    return _result("F_LNA of Q1, worst sign", found, bounded=bounded)


@_kept
def mixer(temperature=T0):
    """F_mixer of equation 37 for Q1, a posynomial in STAGE_NAMES.

    C_in and g_m stand for C_gs and g_m1, and r_b for r_g1 in R_T, with C_in behind r_b as in lna_worst.
    """
    return _mixer(r_b, C_in, _temperature_ratio(temperature))


@_kept
def vco(temperature=T0):
    """F_VCO of equation 43 for Q1, a posynomial in STAGE_NAMES, recast as mixer is."""
    return _vco(r_b, C_in, _temperature_ratio(temperature))


@_kept
def objective(temperature=T0):
    """The DSB noise factor of equation 10 for the GP, from lna_worst, mixer and vco."""
    stages = {"LNA": lna_worst(temperature), "mixer": mixer(temperature), "VCO": vco(temperature)}
    return _result("F_LMV,DSB", {name: stage.expression - 1 for name, stage in stages.items()},
                   bounded=stages["LNA"].bounded)
