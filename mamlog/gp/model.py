import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from mamlog import design as design_module
from mamlog import noise
from mamlog.fit import devices, forms, table
from mamlog.fit.runs import corners as read_corners
from mamlog.fit.monomial import FitError
from mamlog.gp.posy import from_sympy

LIMITS = Path("signoff/lmv.limits.toml")
SOURCE = 50.0  # ohm, the RF port
CENTRE = 2.44e9  # Hz
LG_QUALITY = 30.0  # of the off-chip Lg at the centre, as a series resistor
BOARD = 10e3  # ohm, the board's IF load across the pins
TONE_DBM = -40.0  # per tone, of the IIP3 test
OFFSET = 1e6  # Hz, of the phase noise
BIAS_CURRENT = 0.15e-3  # A, the bias block's budget, reference and replica included
FINGER = {devices.LV_NMOS.name: devices.LV_NMOS.finger_width, devices.HV_NMOS.name: devices.HV_NMOS.finger_width}
SPACING = 2.1  # um, of both spirals

# MARGINS AND RULES
BAND_MARGIN = 0.02  # of the frequency, beyond each band edge at every corner, for the fits' error
GAIN_MARGIN_DB = 1.0  # over the specification's gain at every corner
NF_LNA_MARGIN_DB = 0.5  # under the specification's LNA-stage NF at every corner
MATCH_RESISTANCE = (35.0, 70.0)  # ohm, with the reactance below S11 stays under -12 dB
MATCH_REACTANCE = 15.0  # ohm, at each band edge
ALPHA_LO = 2.0  # start-up margin of the small-signal loop gain
THETA = 0.9  # 1/V, mobility degradation of equation 65
LO_DRIVE = 2.0  # the LO swing over the least swing that switches a pair fully, equations 80 and 81
LINEARITY = 28.0  # 1/V, G_m <= LINEARITY * I_C keeps Q1 alone 3 dB above the IIP3 row
TUNING_RATIO = 1.2  # f at vtune = VDD over f at vtune = 0, the bound on the tuning gain
COUPLING = 9.0  # a coupling capacitor over the capacitance that it drives
ALPHA = float(noise.ALPHA)
GAMMA = float(noise.GAMMA)
DELTA = float(noise.DELTA)

# Quadrature of the first-harmonic capacitance of the varactor under a swing a about V0,
# C_eff = (2/pi) integral over 0..pi of C(V0 + a cos t) sin^2 t dt, by Gauss-Chebyshev of the second kind.
SAMPLES = 5
ANGLES = tuple(math.pi * k / (SAMPLES + 1) for k in range(1, SAMPLES + 1))
WEIGHTS = tuple(2 / (SAMPLES + 1) * math.sin(angle) ** 2 for angle in ANGLES)
MIDDLE = SAMPLES // 2  # the sample at cos t = 0, the small-signal point
SHIFT = devices.VARACTOR.shift  # V, the varactor fits take V_GS + SHIFT, and so do the sample variables u

# Current gain of npn13G2 (8 emitters, 2.4 mA, V_CE 0.6 V) from tests/cases/gp/beta.spice at each corner.
BETA = {"tt": 772.0, "ss_cold": 825.0, "ss_hot": 304.0, "ff_hot": 1010.0}

# Kit corner factors of the passives: cap_cmim scales its area and perimeter terms by cap_carea and
# cap_cpara, and rppd's sheet resistance is rsh_rppd (cornerCAP.lib, cornerRES.lib).
CAP_FACTOR = {"typ": 1.0, "wcs": 1.1, "bcs": 0.9}
RPPD_SHEET = {"typ": 260.0, "wcs": 286.0, "bcs": 234.0}  # ohm/sq
RPPD_TC = 170e-6  # 1/K, tc1 of res_rppd
RPPD_CONTACT = 35e-6  # ohm m, rzspec of rppd, at each end, over the width
RPPD_WIDTH_DELTA = 0.006  # um


# The kit's least spiral diameter (inductor_minD) as a line in the width, through its values at 2 um
# and 15 um with 0.5 um to spare, for one turn, two turns, and three or more (mamlog.design).
LEAST_DIAMETER = {1: (4.83, 5.6), 2: (8.24, 9.9), 3: (13.07, 19.9)}
NOFILL = 400.0  # um, the largest nofill outline of a spiral (GFil.i)


class ModelError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    supply: float  # V
    celsius: float
    passives: str

    @property
    def cap(self):
        return CAP_FACTOR[self.passives]

    @property
    def resistance(self):
        """rppd's sheet resistance at this corner over its typical value, with its temperature term."""
        return RPPD_SHEET[self.passives] / RPPD_SHEET["typ"] * (1 + RPPD_TC * (self.celsius - 27.0))

    @property
    def kelvin(self):
        return self.celsius + 273.15


def corners(path=LIMITS):
    return {name: Corner(name, corner.supply, corner.celsius, corner.passives)
            for name, corner in read_corners(path).items()}


def limits(path=LIMITS):
    """The specification's row limits by row name, as (min, max)."""
    try:
        rows = tomllib.loads(Path(path).read_text(encoding="utf-8")).get("spec", [])
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise ModelError(f"cannot read the limits in {path}: {error}") from None
    found = {}
    for row in rows:
        if not isinstance(row, dict) or not isinstance(row.get("name"), str):
            raise ModelError(f"{path}: a spec row without a name")
        found[row["name"]] = (row.get("min"), row.get("max"))
    return found


def rppd(length, width, corner):
    """Resistance of a straight rppd at a corner: the body and both contacts."""
    sheet = RPPD_SHEET[corner.passives] * (1 + RPPD_TC * (corner.celsius - 27.0))
    return sheet * length / (width + RPPD_WIDTH_DELTA) + 2 * RPPD_CONTACT / (width * 1e-6)


# VARIABLES

@dataclass(frozen=True)
class Variable:
    name: str
    low: float
    high: float
    unit: str
    whole: bool = False  # a count, rounded before the last solve
    even: bool = False


def design_variables(fits):
    """The sizing variables, with the ranges of the fits that use them."""
    npn, lv, hv = (devices.TRANSISTORS[name] for name in ("npn13G2", "sg13_lv_nmos", "sg13_hv_nmos"))
    varactor = devices.VARACTOR.variables
    ls = _spiral_box(fits, "inductor2")
    tank = _spiral_box(fits, "inductor3")
    return [
        Variable("i_b", npn.current.low, npn.current.high, "A"),
        Variable("emitters", npn.size.low, npn.size.high, "count", whole=True),
        Variable("v_ce", npn.voltage.low, npn.voltage.high, "V"),
        Variable("c_ex", 0.05e-12, 8e-12, "F"),
        Variable("ls_diameter", *ls["diameter"], "um"),
        Variable("ls_width", *ls["width"], "um"),
        Variable("ls_turns", *ls["turns"], "count", whole=True),
        Variable("lg", 0.1e-9, 30e-9, "H"),
        Variable("switch_fingers", lv.size.low, lv.size.high, "count", whole=True),
        Variable("switch_instances", 1, 100, "count", whole=True),
        Variable("v_ds2", 0.15, lv.voltage.high, "V"),
        Variable("cross_fingers", hv.size.low, hv.size.high, "count", whole=True),
        Variable("cross_instances", 1, 100, "count", whole=True),
        Variable("varactor_fingers", varactor[0].low, varactor[0].high, "count", whole=True),
        Variable("varactor_instances", 1, 100, "count", whole=True),
        Variable("varactor_length", varactor[1].low, varactor[1].high, "um"),
        Variable("vvar", 0.3, 1.4, "V"),
        Variable("tank_diameter", *tank["diameter"], "um"),
        Variable("tank_width", *tank["width"], "um"),
        Variable("tank_turns", *tank["turns"], "count", whole=True, even=True),
        Variable("c_fixed", 1e-16, 4e-12, "F"),
        Variable("c_tune", 0.1e-12, 8e-12, "F"),
        Variable("c_lo", 0.02e-12, 8e-12, "F"),
        Variable("c_if", 0.5e-12, 8e-12, "F"),
        Variable("r_load", 150.0, 5000.0, "ohm"),
        Variable("r_series", 100.0, 5000.0, "ohm"),
    ]


def _spiral_box(fits, device):
    monomial = table.lookup(fits, f"{device}.inductance")
    return {variable.name: (variable.low, variable.high) for variable in monomial.variables}


def auxiliary_variables(corner_names):
    """Variables that stand for sums, each tied to its sum by an equality."""
    found = []
    for corner in corner_names:
        found += [Variable(f"c_in.{corner}", 1e-14, 1e-10, "F"), Variable(f"v_ds4.{corner}", 0.3, 1.2, "V"),
                  Variable(f"c_var0.{corner}", 1e-15, 1e-10, "F"), Variable(f"c_eff0.{corner}", 1e-15, 1e-10, "F")]
        for end in (0, 1):
            found.append(Variable(f"swing.{corner}.{end}", 0.02, 4.0, "V"))
            gate = devices.VARACTOR.variables[2]
            found += [Variable(f"u.{corner}.{end}.{k}", gate.low + SHIFT, gate.high + SHIFT, "V") for k in range(SAMPLES)]
    return found


# THE MODEL

class Model:
    """The LMV tile's constraint set, written once over values that are either posynomials (for the GP)
    or floats (for evaluation, the printed predictions and the optuna cross-check)."""

    def __init__(self, fits, commutation, base, corner_table=None, limit_table=None):
        self.fits = fits
        self.commutation = commutation  # the frozen fit of k in r_load, r_series (ohm at tt) and c_if (F)
        self.base = base  # the design whose bias resistors the GP keeps
        self.corners = corner_table or corners()
        self.limits = limit_table or limits()
        missing = [name for name in ("tt", "ss_cold", "ss_hot", "ff_hot") if name not in self.corners]
        if missing:
            raise ModelError(f"the limits have no corner {', '.join(missing)}")
        for row, side in (("conv_gain", 0), ("nf_lna", 1), ("supply_current", 1), ("tune_low", 1), ("tune_high", 0),
                          ("phase_noise", 1)):
            if not isinstance(self.limits.get(row, (None, None))[side], (int, float)):
                raise ModelError(f"the limits have no {'min' if side == 0 else 'max'} of the row {row}")
        self.variables = design_variables(fits) + auxiliary_variables(self.corners)
        self.band = (self.limits["tune_low"][1] * 1e9, self.limits["tune_high"][0] * 1e9)
        self.pieces = {}  # (quantity, corner, end, sample): piece number, for symbolic values
        self.held = {}  # name: value of each variable held by the solver, which picks the forms above
        core = base.lmv_core
        typical = self.corners["tt"]
        self.r_tune = rppd(core.r_tune.length, core.r_tune.width, typical)
        self.r_lo = rppd(core.r_lo.length, core.r_lo.width, typical)

    # devices

    def npn(self, v, quantity, corner):
        monomial = table.lookup(self.fits, table.entry_name("npn13G2", quantity, corner, None))
        return _apply(monomial, {"emitters": v["emitters"], "ic": v["i_b"], "vce": v["v_ce"]})

    def mos(self, v, device, quantity, corner, fingers, instances, vds):
        monomial = table.lookup(self.fits, table.entry_name(device, quantity, corner, None))
        density = v["i_b"] / (2 * FINGER[device] * v[fingers] * v[instances])
        value = _apply(monomial, {"fingers": v[fingers], "density": density, "vds": vds})
        if quantity in forms.SCALED:
            return value * v[instances]
        if quantity in forms.DIVIDED:
            return value / v[instances]
        return value

    def switch(self, v, quantity, corner):
        return self.mos(v, "sg13_lv_nmos", quantity, corner, "switch_fingers", "switch_instances", v["v_ds2"])

    def cross(self, v, quantity, corner):
        return self.mos(v, "sg13_hv_nmos", quantity, corner, "cross_fingers", "cross_instances", v[f"v_ds4.{corner}"])

    def cross_conducting(self, v, quantity, corner):
        """A quantity of M4 or M5 carrying the whole core current, at the V_DS of the start-up."""
        monomial = table.lookup(self.fits, table.entry_name("sg13_hv_nmos", quantity, corner, None))
        density = v["i_b"] / (FINGER["sg13_hv_nmos"] * v["cross_fingers"] * v["cross_instances"])
        return _apply(monomial, {"fingers": v["cross_fingers"], "density": density, "vds": v[f"v_ds4.{corner}"]})

    def spiral(self, v, device, quantity):
        prefix = "ls" if device == "inductor2" else "tank"
        monomial = table.lookup(self.fits, f"{device}.{quantity}")
        return _apply(monomial, {"diameter": v[f"{prefix}_diameter"], "width": v[f"{prefix}_width"],
                                 "turns": v[f"{prefix}_turns"]})

    def tune(self, corner, end):
        return 0.0 if end == 0 else self.corners[corner].supply

    def varactor_piece(self, v, quantity, corner, end, sample):
        """The fit piece of C or R that holds the sample's V_GS, chosen by value or by the current choice."""
        key = (quantity, corner, end, sample)
        u = v[f"u.{corner}.{end}.{sample}"]
        if isinstance(u, (int, float)):
            return table.varactor_piece(self.fits, quantity, corner, self.tune(corner, end), float(u) - SHIFT)
        return self.piece_list(quantity, corner, end)[self.pieces[key]]

    def piece_list(self, quantity, corner, end):
        tune = self.tune(corner, end)
        found = [entry for entry in self.fits if entry.device == "varactor" and entry.quantity == quantity
                 and entry.corner == corner and entry.vtune is not None and math.isclose(entry.vtune, tune)]
        if not found:
            raise ModelError(f"no varactor fit of {quantity} at {corner} with vtune {tune:g} V")
        return [entry.monomial for entry in sorted(found, key=lambda entry: entry.piece)]

    def varactor(self, v, quantity, corner, end, sample):
        """C or R of one side's varactor (all its instances) at one sample of the swing."""
        monomial = self.varactor_piece(v, quantity, corner, end, sample)
        value = _apply(monomial, {"fingers": v["varactor_fingers"], "length": v["varactor_length"],
                                  "vgs": v[f"u.{corner}.{end}.{sample}"]}, shifted=True)
        return value * v["varactor_instances"] if quantity == "c" else value / v["varactor_instances"]

    # the input stage

    def omega(self, frequency=CENTRE):
        return 2 * math.pi * frequency

    def input_resistance(self, v, corner):
        """Re Z_in of Q1 as drawn, C_ex from the base pin to the emitter outside r_b, to first order in
        omega C_be r_b: r_b counts only through C_be's share of C_in."""
        c_in = v[f"c_in.{corner}"]
        return (self.omega() * v["lg"] / LG_QUALITY + self.spiral(v, "inductor2", "resistance")
                + self.npn(v, "gm", corner) * self.spiral(v, "inductor2", "inductance") / c_in
                + self.npn(v, "r_b", corner) * (self.npn(v, "c_be", corner) / c_in) ** 2)

    def input_reactance_terms(self, v, corner, frequency):
        """(inductive, capacitive) parts of Im Z_in, equation 4 with Q1's g_m R_Ls."""
        omega = self.omega(frequency)
        inductive = omega * (v["lg"] + self.spiral(v, "inductor2", "inductance"))
        capacitive = (1 + self.npn(v, "gm", corner) * self.spiral(v, "inductor2", "resistance")) / (
            omega * v[f"c_in.{corner}"])
        return inductive, capacitive

    def input_capacitance(self, v, corner):
        return self.npn(v, "c_be", corner) + self.corners[corner].cap * v["c_ex"]

    def transconductance(self, v, corner):
        """G_m, the collector's RF current over the source EMF at resonance."""
        return self.npn(v, "gm", corner) / (self.omega() * v[f"c_in.{corner}"]
                                            * (SOURCE + self.input_resistance(v, corner)))

    def noise_symbols(self, v, corner):
        return {"omega": self.omega(), "R_s": SOURCE, "R_Lg": self.omega() * v["lg"] / LG_QUALITY,
                "R_Ls": self.spiral(v, "inductor2", "resistance"), "r_b": self.npn(v, "r_b", corner),
                "g_m": self.npn(v, "gm", corner), "C_in": v[f"c_in.{corner}"],
                "L_s": self.spiral(v, "inductor2", "inductance"), "L_g": v["lg"], "beta": BETA[corner]}

    # the tank

    def node_capacitance(self, v, corner, share=1.0):
        """Capacitance on each tank node besides the varactor: the spiral's oxide, the cross pair
        (equation 50, with the drain junction that it leaves out), the switch gates through c_lo
        (equation 51, times share for the coupling capacitor in series) and twice the fixed capacitor."""
        cap = self.corners[corner].cap
        return (self.spiral(v, "inductor3", "c_oxide") + self.cross(v, "c_gs", corner)
                + 4 * self.cross(v, "c_gd", corner) + self.cross(v, "c_db", corner)
                + share * (self.switch(v, "c_gs", corner) + self.switch(v, "c_gd", corner))
                + 2 * cap * v["c_fixed"])

    def varactor_capacitance(self, v, corner, end):
        return sum(weight * self.varactor(v, "c", corner, end, k) for k, weight in enumerate(WEIGHTS))

    def tank_loss(self, v, corner, end):
        """Conductance from each tank node to the tank's midpoint at the band edge of that end."""
        omega = self.omega(self.band[end])
        inductance = self.spiral(v, "inductor3", "inductance")
        resistance = self.spiral(v, "inductor3", "resistance")
        resistors = self.corners[corner].resistance
        return (2 * resistance / (omega * inductance) ** 2
                + self.spiral(v, "inductor3", "g_shunt")
                + omega ** 2 * self.varactor(v, "c", corner, end, MIDDLE) ** 2 * self.varactor(v, "r", corner, end, MIDDLE)
                + omega ** 2 * self.switch(v, "c_gs", corner) ** 2 * self.switch(v, "r_g", corner)
                + omega ** 2 * self.cross(v, "c_gs", corner) ** 2 * self.cross(v, "r_g", corner)
                + self.cross(v, "g_ds", corner)
                + 1 / (resistors * self.r_tune) + 1 / (resistors * self.r_lo))

    def tank_frequency(self, v, corner, end):
        capacitance = self.node_capacitance(v, corner) + self.varactor_capacitance(v, corner, end)
        return 1 / (2 * math.pi * (self.spiral(v, "inductor3", "inductance") * capacitance / 2) ** 0.5)

    def least_swing(self, v, corner, pair):
        """Twice the least differential swing that switches a pair fully (equations 65, 80 and 81),
        by sqrt(a + b) <= sqrt(a) + b / (2 sqrt(a)) <= sqrt(a) + sqrt(b) with K = g_m^2 / (2 I_B)."""
        gm = self.switch(v, "gm", corner) if pair == "switch" else self.cross(v, "gm", corner)
        current = v["i_b"]
        return LO_DRIVE * (2 * THETA * current ** 2 / gm ** 2 + 2 ** 0.5 * current / gm)

    def factor(self, v):
        """The commutation factor k of the frozen fit at the IF load's sizes."""
        return _apply(self.commutation, {"r_load": v["r_load"], "r_series": v["r_series"], "c_if": v["c_if"]})

    def gain(self, v, corner, factor):
        """Conversion gain at the pins with the board's load, over the port-plane voltage."""
        resistors = self.corners[corner].resistance
        r_load = resistors * v["r_load"]
        return (2 * self.transconductance(v, corner) * factor * r_load * BOARD
                / (BOARD + 2 * resistors * v["r_series"]))

    # the constraint set

    def constraints(self, v):
        """(name, left, right, equal) of every constraint, left <= right or left == right."""
        found = []

        def at_most(name, left, right):
            found.append((name, left, right, False))

        def equal(name, left, right):
            found.append((name, left, right, True))

        gain_min = 10 ** ((self.limits["conv_gain"][0] + GAIN_MARGIN_DB) / 20)
        nf_max = 10 ** ((self.limits["nf_lna"][1] - NF_LNA_MARGIN_DB) / 10)
        current_max = self.limits["supply_current"][1] * 1e-3
        low_edge = self.omega(self.band[0] * (1 - BAND_MARGIN))
        high_edge = self.omega(self.band[1] * (1 + BAND_MARGIN))
        tone = (2 * SOURCE * 10 ** (TONE_DBM / 10) * 1e-3) ** 0.5
        inductance = self.spiral(v, "inductor3", "inductance")
        factor = self.factor(v)

        at_most("total current", v["i_b"] + BIAS_CURRENT, current_max)
        for name, corner in self.corners.items():
            supply = corner.supply
            gm = self.npn(v, "gm", name)
            c_in = v[f"c_in.{name}"]
            r_in = self.input_resistance(v, name)

            # input match, equations 76 and 77 recast for Q1 with C_ex
            equal(f"C_in at {name}", c_in, self.input_capacitance(v, name))
            at_most(f"input resistance at {name}, upper", r_in, MATCH_RESISTANCE[1])
            at_most(f"input resistance at {name}, lower", MATCH_RESISTANCE[0], r_in)
            inductive, capacitive = self.input_reactance_terms(v, name, self.band[1])
            at_most(f"input reactance at {name}, 2.48 GHz", inductive, MATCH_REACTANCE + capacitive)
            inductive, capacitive = self.input_reactance_terms(v, name, self.band[0])
            at_most(f"input reactance at {name}, 2.40 GHz", capacitive, MATCH_REACTANCE + inductive)

            # noise of the LNA stage and the linearity of Q1
            # The LNA-stage row takes the GP form with its correlation term at its own sign, which
            # makes the constraint a signomial one; the objective keeps the worst sign.
            lna = noise.lna_worst(corner.kelvin)
            turned = -2 * sum(lna.bounded)
            symbols = self.noise_symbols(v, name)
            at_most(f"LNA-stage noise factor at {name}", noise_value(lna.expression, symbols),
                    nf_max + noise_value(turned, symbols))
            at_most(f"G_m <= {LINEARITY:g} I_C at {name}", gm,
                    LINEARITY * v["i_b"] * self.omega() * c_in * (SOURCE + r_in))

            # gain at the pins with the frozen commutation factor
            resistors = corner.resistance
            at_most(f"gain at {name}", gain_min * (BOARD + 2 * resistors * v["r_series"]) * self.omega() * c_in
                    * (SOURCE + r_in), 2 * gm * factor * resistors * v["r_load"] * BOARD)

            # Before the tank swings, the cross pair's gates sit at VDD and its sources one V_GS under them,
            # which sets V_DS of M4/M5 for the small-signal start-up.
            equal(f"V_DS of M4/M5 at {name}", v[f"v_ds4.{name}"], self.cross(v, "v_gs", name))

            # Swinging, C_IF holds each IF node near the peak of the gate that conducts, VDD plus the
            # mean of half the swing's magnitude, less V_GS of one device at the whole core current.
            ripple = v["i_b"] / (4 * self.band[0] * corner.cap * v["c_if"])
            if_swing = 2 * gm * factor * resistors * v["r_load"] * tone / (self.omega() * c_in
                                                                          * (SOURCE + MATCH_RESISTANCE[0]))
            at_most(f"headroom at {name}", v["i_b"] * self.spiral(v, "inductor2", "resistance") + v["v_ce"]
                    + v["v_ds2"] + self.cross_conducting(v, "v_gs", name)
                    + v["i_b"] * self.spiral(v, "inductor3", "resistance") / 2 + ripple + if_swing,
                    supply + v[f"swing.{name}.0"] / math.pi)

            # the tank at both ends of vtune
            b = 2 * self.omega() * corner.cap * v["c_if"]
            gm2, gm4 = self.switch(v, "gm", name), self.cross(v, "gm", name)
            for end in (0, 1):
                tune = self.tune(name, end)
                swing = v[f"swing.{name}.{end}"]
                loss = self.tank_loss(v, name, end)
                equal(f"swing at {name}, vtune {tune:g} V", swing * loss, 4 * v["i_b"] / math.pi)
                at_most(f"swing under VDD at {name}, vtune {tune:g} V", swing, supply)
                at_most(f"start-up at {name}, vtune {tune:g} V", ALPHA_LO * loss * (gm4 ** 2 + b ** 2) + gm2 * gm4 ** 2,
                        gm4 * b ** 2)
                at_most(f"switching of M4/M5 at {name}, vtune {tune:g} V", self.least_swing(v, name, "cross"), swing)
                at_most(f"switching of M2/M3 at {name}, vtune {tune:g} V", self.least_swing(v, name, "switch"),
                        swing * COUPLING / (1 + COUPLING))
                for k, angle in enumerate(ANGLES):
                    cosine = round(math.cos(angle), 12)
                    u = v[f"u.{name}.{end}.{k}"]
                    left, right = u, v["vvar"] + (SHIFT - tune)
                    if cosine > 0:
                        right = right + swing / 2 * cosine
                    elif cosine < 0:
                        left = left + swing / 2 * -cosine
                    equal(f"varactor V_GS at {name}, vtune {tune:g} V, sample {k}", left, right)

            high = self.node_capacitance(v, name) + self.varactor_capacitance(v, name, 1)
            at_most(f"tank reaches {self.band[1] * (1 + BAND_MARGIN) / 1e9:.4g} GHz at {name}",
                    inductance * high * high_edge ** 2 / 2, 1.0)
            at_most(f"varactor C at {name}, vtune 0 V", v[f"c_var0.{name}"], self.varactor_capacitance(v, name, 0))
            at_most(f"c_tune in series at {name}", v[f"c_eff0.{name}"] / v[f"c_var0.{name}"]
                    + v[f"c_eff0.{name}"] / (corner.cap * v["c_tune"]), 1.0)
            switch_gates = self.switch(v, "c_gs", name) + self.switch(v, "c_gd", name)
            low = self.node_capacitance(v, name, COUPLING / (1 + COUPLING)) + v[f"c_eff0.{name}"]
            at_most(f"tank reaches {self.band[0] * (1 - BAND_MARGIN) / 1e9:.4g} GHz at {name}", 1.0,
                    inductance * low * low_edge ** 2 / 2)
            at_most(f"tuning gain at {name}", self.node_capacitance(v, name) + self.varactor_capacitance(v, name, 0),
                    TUNING_RATIO ** 2 * high)
            at_most(f"c_tune couples the varactor at {name}", COUPLING * self.varactor_capacitance(v, name, 0),
                    corner.cap * v["c_tune"])
            at_most(f"c_lo couples the switch gates at {name}", COUPLING * switch_gates, corner.cap * v["c_lo"])

            # fit ranges
            for device, fingers, instances in (("sg13_lv_nmos", "switch_fingers", "switch_instances"),
                                               ("sg13_hv_nmos", "cross_fingers", "cross_instances")):
                box = devices.TRANSISTORS[device].current
                density = v["i_b"] / (2 * FINGER[device] * v[fingers] * v[instances])
                at_most(f"{device} density at least {box.low:g} A/um", box.low, density)
                top = 2 * density if device == "sg13_hv_nmos" else density  # M4 alone carries I_B
                at_most(f"{device} density at most {box.high:g} A/um", top, box.high)
            for end in (0, 1):
                for k in range(SAMPLES):
                    for quantity in ("c", "r") if k == MIDDLE else ("c",):
                        piece = self.varactor_piece(v, quantity, name, end, k)
                        gate = piece.variables[2]
                        u = v[f"u.{name}.{end}.{k}"]
                        at_most(f"varactor {quantity} piece at {name}, end {end}, sample {k}, low",
                                gate.low + gate.shift, u)
                        at_most(f"varactor {quantity} piece at {name}, end {end}, sample {k}, high",
                                u, gate.high + gate.shift)

        # spiral geometry that the kit's PCells can draw
        for prefix, device in (("ls", "inductor2"), ("tank", "inductor3")):
            turns = self.held.get(f"{prefix}_turns")
            slope, offset = LEAST_DIAMETER[min(int(round(turns)), 3) if turns else 3]
            width, diameter, count = v[f"{prefix}_width"], v[f"{prefix}_diameter"], v[f"{prefix}_turns"]
            at_most(f"{device} diameter at least the kit's least", slope * width + offset, diameter)
            at_most(f"{device} nofill outline", diameter + 2 * count * width + 2 * count * (SPACING + 0.01),
                    NOFILL - 2 * design_module.SPIRAL_KEEPOUT_UM + 2 * SPACING)

        # range of the commutation factor's fit
        for variable in self.commutation.variables:
            at_most(f"{variable.name} at least the commutation fit's {variable.low:g} {variable.unit}",
                    variable.low, v[variable.name])
            at_most(f"{variable.name} at most the commutation fit's {variable.high:g} {variable.unit}",
                    v[variable.name], variable.high)

        for device, fingers, instances in (("switch", "switch_fingers", "switch_instances"),
                                           ("cross", "cross_fingers", "cross_instances"),
                                           ("varactor", "varactor_fingers", "varactor_instances")):
            at_most(f"{device} fingers per instance", v[fingers], 40)

        # phase noise at tt at the high-capacitance end, equation 56
        phase = self.phase_noise(v)
        at_most("phase noise at tt", phase, 10 ** (self.limits["phase_noise"][1] / 10))
        return found

    def phase_noise(self, v, corner="tt", end=0):
        # The substrate term of equation 54 takes the spiral model's own shunt conductance, because
        # omega^2 C^2 R overstates it tenfold where R_sub is several kohm.
        inductance = self.spiral(v, "inductor3", "inductance")
        oxide = self.spiral(v, "inductor3", "c_oxide")
        values = {"T": self.corners[corner].kelvin, "f_off": OFFSET, "V_LO": v[f"swing.{corner}.{end}"],
                  "omega": self.omega(), "L_tank": inductance, "R_sp": self.spiral(v, "inductor3", "resistance"),
                  "C_sp": oxide, "R_sub": self.spiral(v, "inductor3", "g_shunt") / (self.omega() * oxide) ** 2,
                  "C_v": self.varactor(v, "c", corner, end, MIDDLE), "R_v": self.varactor(v, "r", corner, end, MIDDLE),
                  "g_m45": self.cross(v, "gm", corner), "alpha": ALPHA, "delta": DELTA,
                  "C_gs45": self.cross(v, "c_gs", corner)}
        return noise_value(noise.phase_noise().expression, values)

    def stage_symbols(self, v, corner="tt"):
        values = self.noise_symbols(v, corner)
        swing = v[f"swing.{corner}.0"]
        values.update({"V_LO": swing, "I_B": v["i_b"], "gamma": GAMMA, "alpha": ALPHA,
                       "r_g23": self.switch(v, "r_g", corner),
                       "K_23": self.switch(v, "gm", corner) ** 2 / (2 * v["i_b"]),
                       "g_m45": self.cross(v, "gm", corner), "Z_tank": math.pi * swing / (2 * v["i_b"]),
                       "R_L": self.corners[corner].resistance * v["r_load"]})
        return values

    def objective(self, v, corner="tt"):
        """The DSB noise factor of equation 10 at the centre of the band, the correlation at its worst sign."""
        return noise_value(noise.objective(self.corners[corner].kelvin).expression, self.stage_symbols(v, corner))


def noise_value(expression, values):
    """An expression of mamlog.noise with its symbols replaced by the model's values."""
    free = {str(symbol) for symbol in expression.free_symbols}
    missing = sorted(free - set(values))
    if missing:
        raise ModelError(f"the noise expression needs {', '.join(missing)}")
    if all(isinstance(values[name], (int, float)) for name in free):
        return noise.evaluate(expression, {name: values[name] for name in free})
    return from_sympy(expression, {name: values[name] for name in free})


def _apply(monomial, arguments, shifted=False):
    """A fit's monomial of the given arguments, symbolic or numeric. With shifted, an argument of a
    shifted variable already holds the variable plus its shift."""
    value = monomial.constant
    for variable, exponent in zip(monomial.variables, monomial.exponents):
        if variable.name not in arguments:
            raise FitError(f"{monomial.name}: no value for {variable.name}")
        argument = arguments[variable.name]
        if not shifted:
            argument = argument + variable.shift if variable.shift else argument
        value = value * argument ** exponent
    return value
