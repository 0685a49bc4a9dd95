import math
from dataclasses import dataclass

from mamlog import noise, startup
from mamlog.fit import table
from mamlog.gp import model as lmv
from mamlog.gp.size import complete

NOT_RUN = "not run yet"
PUSH_STEP = 0.01  # relative step of I_B for the pushing
TUNE_STEP = 0.005  # V, of the search for the tuning voltage at the centre


@dataclass(frozen=True)
class Figure:
    name: str
    corner: str  # a corner, or "" for a figure of the whole tile
    value: float | None  # None where the model cannot say, with the reason in unit
    unit: str
    method: str  # how the GP's model gives it


# FIGURES OF THE MODEL

def db(value):
    return 10 * math.log10(value)


def tank_frequency(model, values, corner, end):
    """Resonance of the tank at an end of vtune, the varactor averaged over the swing, c_tune in series."""
    varactor = model.varactor_capacitance(values, corner, end)
    coupling = model.corners[corner].cap * values["c_tune"]
    capacitance = model.node_capacitance(values, corner) + varactor * coupling / (varactor + coupling)
    return 1 / (2 * math.pi * math.sqrt(model.spiral(values, "inductor3", "inductance") * capacitance / 2))


def frequency_at(model, values, corner, tune):
    """The tank's resonance at any vtune, from the varactor fits at the nearest fitted vtune.

    Between the fitted points the varactor's C is read at V_GS = vvar - vtune from the fits of the nearest
    point, so the body effect of vtune on its threshold moves only in steps.
    """
    supply = model.corners[corner].supply
    points = (0.0, supply / 2, supply)
    nearest = min(range(3), key=lambda index: abs(points[index] - tune))
    swing = values[f"swing.{corner}.{0 if tune < supply / 2 else 1}"]
    varactor = 0.0
    for k, (angle, weight) in enumerate(zip(lmv.ANGLES, lmv.WEIGHTS)):
        gate = values["vvar"] - tune + swing / 2 * round(math.cos(angle), 12)
        for quantity in ("c",):
            piece = table.varactor_piece(model.fits, quantity, corner, points[nearest], gate)
            varactor += weight * piece(fingers=values["varactor_fingers"], length=values["varactor_length"],
                                       vgs=gate) * values["varactor_instances"]
    coupling = model.corners[corner].cap * values["c_tune"]
    capacitance = model.node_capacitance(values, corner) + varactor * coupling / (varactor + coupling)
    return 1 / (2 * math.pi * math.sqrt(model.spiral(values, "inductor3", "inductance") * capacitance / 2))


def centre_tune(model, values, corner):
    """vtune that puts the tank at the band's centre, or None where it does not reach it."""
    supply = model.corners[corner].supply
    steps = int(round(supply / TUNE_STEP))
    tunes = [supply * index / steps for index in range(steps + 1)]
    found = [frequency_at(model, values, corner, tune) for tune in tunes]
    for (low, f_low), (high, f_high) in zip(zip(tunes, found), zip(tunes[1:], found[1:])):
        if (f_low - lmv.CENTRE) * (f_high - lmv.CENTRE) <= 0 and f_low != f_high:
            return low + (lmv.CENTRE - f_low) * (high - low) / (f_high - f_low)
    return None


def tuning_gain(model, values, corner):
    tune = centre_tune(model, values, corner)
    if tune is None:
        return None
    supply = model.corners[corner].supply
    low, high = max(tune - 0.05, 0.0), min(tune + 0.05, supply)
    return (frequency_at(model, values, corner, high) - frequency_at(model, values, corner, low)) / (high - low)


def pushing(model, values, corner="tt"):
    """df/dI_B at the vtune of the band's centre, the sizes held: through the tank's swing, which the
    varactor averages, and the pairs' capacitances, which follow their current density."""
    tune = centre_tune(model, values, corner)
    if tune is None:
        return None
    found = []
    for sign in (-1, 1):
        moved = dict(values)
        moved["i_b"] = values["i_b"] * (1 + sign * PUSH_STEP)
        moved = complete(model, {name: value for name, value in moved.items() if "." not in name})
        found.append(frequency_at(model, moved, corner, tune))
    return (found[1] - found[0]) / (2 * PUSH_STEP * values["i_b"])


def s11(model, values, corner, frequency):
    inductive, capacitive = model.input_reactance_terms(values, corner, frequency)
    impedance = complex(model.input_resistance(values, corner), inductive - capacitive)
    return 20 * math.log10(abs((impedance - lmv.SOURCE) / (impedance + lmv.SOURCE)))


def bench_gain(model, values, corner, factor, frequency=lmv.CENTRE):
    """The gain at the pins of a bench whose Lg is given (values["lg"]) and need not resonate the input:
    G_m takes the whole |R_s + Z_in| in place of R_s + Re Z_in."""
    inductive, capacitive = model.input_reactance_terms(values, corner, frequency)
    resonant = lmv.SOURCE + model.input_resistance(values, corner)
    return model.gain(values, corner, factor) * resonant / abs(complex(resonant, inductive - capacitive))


def lna_signed(model, values, corner):
    """F of the LNA stage as drawn (C_ex outside r_b), the exact expression of mamlog.noise."""
    symbols = model.noise_symbols(values, corner)
    symbols.pop("C_in")
    symbols.update(C_be=model.npn(values, "c_be", corner), C_ex=model.corners[corner].cap * values["c_ex"])
    result = noise.lna_signed(model.corners[corner].kelvin)
    return noise.evaluate(result.expression, {str(s): symbols[str(s)] for s in result.expression.free_symbols})


def figures(model, values):
    """Every figure that the GP predicts, for the prediction table."""
    found = []
    add = found.append
    factor = model.factor(values)
    for corner in model.corners:
        for end, edge in ((0, "vtune 0"), (1, "vtune VDD")):
            add(Figure(f"tank frequency, {edge}", corner, tank_frequency(model, values, corner, end) / 1e9, "GHz",
                       "L of the spiral fit, C of every node fit, the varactor averaged over the swing"))
            add(Figure(f"swing, {edge}", corner, values[f"swing.{corner}.{end}"], "V",
                       "4 I_B / (pi g_tank), g_tank per node"))
            gain = startup.loop_gain(model.switch(values, "gm", corner), model.cross(values, "gm", corner),
                                     model.corners[corner].cap * values["c_if"], model.omega(),
                                     model.tank_loss(values, corner, end))
            add(Figure(f"start-up loop gain, {edge}", corner, gain, "",
                       "g_m4 F / g_tank per node, mamlog.startup"))
        slope = tuning_gain(model, values, corner)
        add(Figure("tuning gain at 2.44 GHz", corner, None if slope is None else slope / 1e6,
                   "MHz/V" if slope is not None else "the tank does not reach 2.44 GHz",
                   "secant over 100 mV about the vtune of 2.44 GHz"))
        for frequency in model.band:
            add(Figure(f"S11 at {frequency / 1e9:.2f} GHz", corner, s11(model, values, corner, frequency), "dB",
                       "Z_in of Q1 as drawn to first order in omega C_be r_b, Lg with Q = 30"))
        add(Figure("LNA-stage NF, as drawn", corner, db(lna_signed(model, values, corner)), "dB",
                   "mamlog.noise lna_signed"))
        add(Figure("LNA-stage NF, GP form", corner,
                   db(lmv.noise_value(noise.lna_worst(model.corners[corner].kelvin).expression,
                                      model.noise_symbols(values, corner))), "dB", "mamlog.noise lna_worst"))
        add(Figure("gain with 2/pi", corner, 20 * math.log10(model.gain(values, corner, 2 / math.pi)), "dB",
                   "(4/pi) G_m R_L at the pins, the series resistors' IF loss"))
        add(Figure("gain with the commutation factor", corner, 20 * math.log10(model.gain(values, corner, factor)),
                   "dB", f"2 G_m k R_L at the pins, k = {factor:.3f} from models/commutation.toml"))
        transconductance = model.transconductance(values, corner)
        add(Figure("IIP3 of Q1 alone", corner,
                   10 * math.log10(2 * (values["i_b"] / transconductance) ** 2 / lmv.SOURCE / 1e-3), "dBm",
                   "2 (I_C / G_m)^2 / R_s"))
    add(Figure("DSB noise figure, GP form", "tt", db(model.objective(values)), "dB", "mamlog.noise objective"))
    signed = (lna_signed(model, values, "tt") + model.objective(values)
              - lmv.noise_value(noise.lna_worst(model.corners["tt"].kelvin).expression,
                                model.noise_symbols(values, "tt")))
    add(Figure("DSB noise figure, LNA stage as drawn", "tt", db(signed), "dB",
               "lna_signed with the mixer and VCO terms"))
    add(Figure("phase noise at 1 MHz", "tt", db(model.phase_noise(values)), "dBc/Hz", "equation 56, vtune 0"))
    push = pushing(model, values)
    add(Figure("pushing by the core current", "tt", None if push is None else push / 1e3 * 1e-6,
               "kHz/uA" if push is not None else "the tank does not reach 2.44 GHz",
               "df/dI_B at the vtune of 2.44 GHz, through the swing and the pairs' capacitances"))
    # sizes and biases that no record of the design holds yet
    add(Figure("series resistor R_o at each IF pin", "", values["r_series"], "ohm", "rppd at tt, for the tile's netlist"))
    add(Figure("off-chip Lg", "", values["lg"] * 1e9, "nH", "a board part, Q = 30"))
    add(Figure("vvar", "", values["vvar"], "V", "the varactor gate bias, referred to VSS"))
    add(Figure("V_CE of Q1", "", values["v_ce"], "V", "the fits' bias of Q1"))
    add(Figure("V_DS of M2/M3", "", values["v_ds2"], "V", "the fits' bias of the switching pair"))
    add(Figure("core current", "", values["i_b"] * 1e3, "mA", "I_B"))
    add(Figure("total current", "", (values["i_b"] + lmv.BIAS_CURRENT) * 1e3, "mA", "I_B and the bias budget"))
    return found


def markdown(model, values):
    lines = ["| Figure | Corner | GP | Unit | ngspice | How the GP has it |", "|---|---|---|---|---|---|"]
    for figure in figures(model, values):
        shown = "none" if figure.value is None else f"{figure.value:.4g}"
        lines.append(f"| {figure.name} | {figure.corner} | {shown} | {figure.unit} | {NOT_RUN} | {figure.method} |")
    return "\n".join(lines) + "\n"


# PREDICTION AGAINST NGSPICE

MISS_DB = 3.0  # a predicted gain or NF further than this from ngspice is a listed miss


@dataclass(frozen=True)
class Comparison:
    name: str
    corner: str
    predicted: float  # dB
    simulated: float  # dB
    miss: bool


def compare(name, corner, predicted, simulated):
    """A GP figure in dB beside its ngspice value; a gap over MISS_DB either way is a miss. A value that
    is missing or not finite can't be compared and fails."""
    for label, value in (("prediction", predicted), ("ngspice value", simulated)):
        if value is None or isinstance(value, bool) or not math.isfinite(value):
            raise ValueError(f"{name} at {corner}: the {label} is {value!r}, so it can't be compared")
    return Comparison(name, corner, predicted, simulated, abs(predicted - simulated) > MISS_DB)


def misses(comparisons):
    return [f"{row.name} at {row.corner}: predicted {row.predicted:.2f} dB, ngspice {row.simulated:.2f} dB"
            for row in comparisons if row.miss]
