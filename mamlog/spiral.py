import dataclasses
import functools
import math
import numbers
import re

import numpy as np

from mamlog import design

__all__ = [
    "FREQUENCY",
    "PiModel",
    "Filaments",
    "pi_model",
    "filaments",
    "impedance",
    "with_coupling",
    "grid",
    "check",
    "legal_points",
]

FREQUENCY = 2.44e9  # Hz, middle of the band
MU0 = 1.25663706212e-6  # H/m
EPS0 = 8.8541878128e-12  # F/m

# CURRENT SHEET, OCTAGON
# Mohan, Hershenson, Boyd and Lee, "Simple accurate expressions for planar spiral inductances",
# IEEE JSSC 34(10), 1999, table of the current-sheet coefficients.
C1, C2, C3, C4 = 1.07, 2.29, 0.0, 0.19
PERIMETER_PER_DIAMETER = 8 * math.tan(math.pi / 8)  # octagon perimeter over its width across flats

# TOPMETAL2
# sg13g2_typ.itf of the kit (libs.tech/parasitics/itf): 3.0 um thick, RPSQ 0.011 ohm/sq.
METAL_THICKNESS = 3.0e-6  # m
METAL_SHEET = 0.011  # ohm/sq
METAL_CONDUCTIVITY = 1 / (METAL_SHEET * METAL_THICKNESS)  # S/m
GMD_PER_PERIMETER = 0.2235  # GMD of a rectangle over the sum of its sides, Grover

# DIELECTRIC BELOW TOPMETAL2
# sg13g2_typ.itf, from the silicon up to TopMetal2's bottom (thickness in um, relative
# permittivity). The trench is counted because the spiral's nofill keeps Activ out from under it,
# so field oxide covers the silicon there.
DIELECTRICS = (
    ("Trench", 0.4, 8.85),
    ("fox", 0.4, 3.95),
    ("nitride", 0.04, 6.5),
    ("dummyOx", 0.64, 4.1),
    ("ox1", 0.92, 4.1),
    ("ox2", 1.03, 4.1),
    ("ox3", 1.03, 4.1),
    ("ox4", 1.03, 4.1),
    ("ox5", 1.34, 4.1),
    ("oxTopMetal1", 4.8, 4.1),
)
OXIDE_PER_AREA = EPS0 / sum(thickness * 1e-6 / permittivity for _, thickness, permittivity in DIELECTRICS)  # F/m^2

# SUBSTRATE
# IHP's openEMS stack-up of SG13G2 (IHP-Open-PDK, ihp-sg13g2/libs.tech/openems), values read
# through a search of the public repository: an EPI layer of 3.75 um at 5 S/m on a substrate of
# 750 um at 2 S/m (50 ohm cm), relative permittivity 11.9.
EPI_THICKNESS = 3.75e-6  # m
EPI_CONDUCTIVITY = 5.0  # S/m
SUBSTRATE_THICKNESS = 750e-6  # m
SUBSTRATE_CONDUCTIVITY = 2.0  # S/m
SILICON_PERMITTIVITY = 11.9

GAUSS_NODES, GAUSS_WEIGHTS = np.polynomial.legendre.leggauss(16)


@dataclasses.dataclass(frozen=True)
class PiModel:
    """Lumped model of an octagonal spiral on TopMetal2, SI units. Each shunt element is that of
    one side of the pi, that is, of half the conductor."""

    inductance: float  # H, la to lb
    resistance: float  # ohm, series at frequency
    c_oxide: float  # F
    r_substrate: float  # ohm
    c_substrate: float  # F
    coupling: float  # of the two halves la-lc and lc-lb
    frequency: float  # Hz, of the resistance

    @property
    def g_shunt(self):
        """Conductance (S) of one side's shunt branch to the substrate at the model's frequency."""
        return _shunt(self, 1.0, 2 * math.pi * self.frequency).real

    @property
    def half_inductance(self):
        """Self inductance (H) of each half of inductor3, so that la-lb gives the whole."""
        return self.inductance / (2 * (1 + self.coupling))


@dataclasses.dataclass(frozen=True)
class Filaments:
    """Partial inductances (H) of the centre lines of the two halves of a symmetric spiral."""

    half_a: float
    half_b: float
    mutual: float

    @property
    def total(self):
        return self.half_a + self.half_b + 2 * self.mutual

    @property
    def coupling(self):
        return self.mutual / math.sqrt(self.half_a * self.half_b)


# INPUTS

def _positive(name, value, unit):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value) or value <= 0:
        raise ValueError(f"spiral {name} must be a positive number of {unit}, got {value!r}")
    return float(value)


def _geometry(width, spacing, diameter, turns):
    width = _positive("width", width, "um")
    spacing = _positive("spacing", spacing, "um")
    diameter = _positive("diameter", diameter, "um")
    if isinstance(turns, bool) or not isinstance(turns, numbers.Integral) or turns < 1:
        raise ValueError(f"spiral turns must be a whole number of at least 1, got {turns!r}")
    return width * 1e-6, spacing * 1e-6, diameter * 1e-6, int(turns)


def _frequency(value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value) or value < 0:
        raise ValueError(f"spiral frequency must be a number of Hz of at least 0, got {value!r}")
    return float(value)


# ELEMENTS

def _outer_diameter(width, spacing, diameter, turns):
    return diameter + 2 * turns * width + 2 * (turns - 1) * spacing


def _current_sheet(width, spacing, diameter, turns):
    outer = _outer_diameter(width, spacing, diameter, turns)
    average = (diameter + outer) / 2
    fill = (outer - diameter) / (outer + diameter)
    return MU0 * turns**2 * average * C1 / 2 * (math.log(C2 / fill) + C3 * fill + C4 * fill**2)


def _conductor_length(width, spacing, diameter, turns):
    # Centre line of the turns only. The leads, the crossings and their vias are left out.
    average = (diameter + _outer_diameter(width, spacing, diameter, turns)) / 2
    return PERIMETER_PER_DIAMETER * average * turns


def _effective_thickness(frequency):
    # Current is taken in a skin on the top and on the bottom face. There is no return plane under
    # the spiral (the return current flows in the other turns), so both faces see alike fields.
    # Current on the side walls and the crowding towards the inner turns are left out.
    if frequency == 0:
        return METAL_THICKNESS
    depth = 1 / math.sqrt(math.pi * frequency * MU0 * METAL_CONDUCTIVITY)
    return 2 * depth * (1 - math.exp(-METAL_THICKNESS / (2 * depth)))


def _substrate_depth(width, spacing, diameter, turns):
    # The field under the spiral reaches about as deep as the spiral's outer radius before it turns
    # towards the substrate contacts, so the bulk is counted that far down, under the EPI.
    return min(_outer_diameter(width, spacing, diameter, turns) / 2, SUBSTRATE_THICKNESS)


def pi_model(width, spacing, diameter, turns, frequency=FREQUENCY):
    """Pi model of the kit's inductor2 or inductor3 from its PCell parameters (w, s, d and nr_r
    in um, d being the inner diameter across flats), with the series resistance at frequency (Hz,
    0 for DC)."""
    width, spacing, diameter, turns = _geometry(width, spacing, diameter, turns)
    frequency = _frequency(frequency)

    length = _conductor_length(width, spacing, diameter, turns)
    area = length * width
    depth = _substrate_depth(width, spacing, diameter, turns)
    return PiModel(
        inductance=_current_sheet(width, spacing, diameter, turns),
        resistance=length / (METAL_CONDUCTIVITY * width * _effective_thickness(frequency)),
        c_oxide=OXIDE_PER_AREA * area / 2,
        r_substrate=2 * (EPI_THICKNESS / EPI_CONDUCTIVITY + depth / SUBSTRATE_CONDUCTIVITY) / area,
        c_substrate=EPS0 * SILICON_PERMITTIVITY * area / 2 / (EPI_THICKNESS + depth),
        coupling=filaments(width * 1e6, spacing * 1e6, diameter * 1e6, turns).coupling,
        frequency=frequency,
    )


# FILAMENTS

def _half_rings(width, spacing, diameter, turns):
    """Start and end points (m) of the centre-line segments, clockwise, and a mask of half A.

    Half A runs on the left of the inner turn, then alternates sides from turn to turn, and half B
    takes the other side of every turn. The crossings are left out, so each half-turn ends on the
    axis."""
    bevel = math.tan(math.pi / 8)
    starts, ends, half_a = [], [], []
    for ring in range(turns):
        apothem = (diameter + width) / 2 + ring * (width + spacing)
        edge = apothem * bevel
        left = [(0, -apothem), (-edge, -apothem), (-apothem, -edge), (-apothem, edge), (-edge, apothem), (0, apothem)]
        right = [(-x, y) for x, y in reversed(left)]
        for points, in_a in ((left, ring % 2 == 0), (right, ring % 2 == 1)):
            starts += points[:-1]
            ends += points[1:]
            half_a += [in_a] * (len(points) - 1)
    return np.array(starts), np.array(ends), np.array(half_a)


def _partial_inductances(starts, ends, width):
    """Matrix of the partial inductances (H) of straight filaments.

    Neumann's integral with the inner integral in closed form and Gauss-Legendre over the outer
    segment. The diagonal is the self inductance of a bar with the geometric mean distance of its
    width by TopMetal2's thickness."""
    vectors = ends - starts
    lengths = np.hypot(vectors[:, 0], vectors[:, 1])
    units = vectors / lengths[:, None]

    fractions = (GAUSS_NODES + 1) / 2
    points = starts[:, None, :] + fractions[None, :, None] * vectors[:, None, :]
    weights = GAUSS_WEIGHTS[None, :] * lengths[:, None] / 2

    offsets = points[:, :, None, :] - starts[None, None, :, :]
    along = offsets[..., 0] * units[None, None, :, 0] + offsets[..., 1] * units[None, None, :, 1]
    across = np.abs(offsets[..., 0] * units[None, None, :, 1] - offsets[..., 1] * units[None, None, :, 0])
    across = np.maximum(across, 1e-12)  # collinear segments meeting end to end
    inner = np.arcsinh((lengths[None, None, :] - along) / across) + np.arcsinh(along / across)
    integral = np.einsum("nq,nqm->nm", weights, inner)

    partial = MU0 / (4 * math.pi) * (units @ units.T) * integral
    partial = (partial + partial.T) / 2

    gmd = GMD_PER_PERIMETER * (width + METAL_THICKNESS)
    ratio = lengths / gmd
    own = MU0 / (2 * math.pi) * (lengths * np.arcsinh(ratio) - np.sqrt(lengths**2 + gmd**2) + gmd)
    np.fill_diagonal(partial, own)
    return partial


def filaments(width, spacing, diameter, turns):
    """Self and mutual inductances of the two halves from their centre lines (geometry in um)."""
    width, spacing, diameter, turns = _geometry(width, spacing, diameter, turns)
    starts, ends, half_a = _half_rings(width, spacing, diameter, turns)
    partial = _partial_inductances(starts, ends, width)
    half_b = ~half_a
    return Filaments(
        half_a=float(partial[np.ix_(half_a, half_a)].sum()),
        half_b=float(partial[np.ix_(half_b, half_b)].sum()),
        mutual=float(partial[np.ix_(half_a, half_b)].sum()),
    )


# IMPEDANCE

def _shunt(model, share, omega):
    """Admittance of one shunt branch to sub, for a share of the conductor (1 for one side of the pi)."""
    oxide = 1j * omega * model.c_oxide * share
    substrate = 1 / (model.r_substrate / share) + 1j * omega * model.c_substrate * share
    return 1 / (1 / oxide + 1 / substrate)


def impedance(model, frequency, tapped=False):
    """Impedance (ohm) between la and lb at frequency (Hz), with sub grounded.

    With ``tapped``, the model is that of inductor3 with lc grounded too, as the tank's centre tap
    on the supply. The elements are those of model, the resistance included, so that the result
    is what ngspice gives for models/spiral.spice."""
    omega = 2 * math.pi * frequency
    if not tapped:
        series = model.resistance + 1j * omega * model.inductance
        return 1 / (1 / series + _shunt(model, 1, omega) / 2)

    # Nodes la and lb; lc is grounded. Each half carries half the resistance and a quarter of the
    # conductor's shunt at its outer end.
    own = model.resistance / 2 + 1j * omega * model.half_inductance
    mutual = 1j * omega * model.coupling * model.half_inductance
    branches = np.linalg.inv(np.array([[own, mutual], [mutual, own]]))
    incidence = np.array([[1, 0], [0, -1]])  # la to lc, lc to lb
    admittance = incidence @ branches @ incidence.T + np.eye(2) * _shunt(model, 0.5, omega)
    drive = np.array([1, -1])
    return complex(drive @ np.linalg.solve(admittance, drive))


# NETLISTS

INSTANCE = re.compile(
    r"^(?P<line>X\S+(?:[ \t]+\S+){4}[ \t]+inductor3(?P<parameters>(?:[ \t]+\w+=\S+)*))[ \t]*$",
    re.IGNORECASE | re.MULTILINE,
)


def _micrometres(parameters, name, line):
    try:
        return float(parameters[name]) * 1e6
    except KeyError:
        raise ValueError(f"inductor3 instance without {name}: {line!r}") from None
    except ValueError:
        raise ValueError(f"inductor3 instance with {name}={parameters[name]} not in plain metres: {line!r}") from None


def with_coupling(text):
    """A netlist with k= added to each inductor3 instance that has none, from its own geometry."""

    def add(match):
        line = match["line"]
        parameters = dict(word.split("=", 1) for word in match["parameters"].split())
        if "k" in parameters:
            return match[0]
        width, spacing, diameter = (_micrometres(parameters, name, line) for name in ("w", "s", "d"))
        if not re.fullmatch(r"\d+", parameters.get("nr_r", "")):
            raise ValueError(f"inductor3 instance without a whole nr_r: {line!r}")
        coupling = filaments(width, spacing, diameter, int(parameters["nr_r"])).coupling
        return f"{line} k={coupling:.4f}"

    return INSTANCE.sub(add, text)


# GRID FOR THE FITS

DIAMETERS = tuple(range(40, 301, 20))  # um
WIDTHS = tuple(range(2, 16))  # um
SPACING = 2.1  # um


RECORDS = {"inductor2": design.Inductor2, "inductor3": design.Inductor3}


def check(model, diameter, width, turns, spacing=SPACING):
    """Raise mamlog.design's DesignError for a geometry that the design refuses."""
    if model not in RECORDS:
        raise ValueError(f"no spiral model {model!r}; the kit has inductor2 and inductor3")
    RECORDS[model](width=width, spacing=spacing, diameter=diameter, turns=turns)


@functools.cache
def legal_points(model="inductor2", diameters=DIAMETERS, widths=WIDTHS, turns=range(1, 9), spacing=SPACING):
    """(diameter, width, turns) of every geometry of the grid that mamlog.design accepts, in that order."""
    found = []
    for diameter in diameters:
        for width in widths:
            for count in turns:
                try:
                    check(model, diameter, width, count, spacing)
                except design.DesignError:
                    continue
                found.append((diameter, width, count))
    return tuple(found)


def grid(model="inductor2", diameters=DIAMETERS, widths=WIDTHS, turns=range(1, 9), spacing=SPACING,
         frequency=FREQUENCY):
    """(diameter, width, turns, PiModel) for every geometry of legal_points."""
    return [(diameter, width, count, pi_model(width, spacing, diameter, count, frequency))
            for diameter, width, count in legal_points(model, diameters, widths, turns, spacing)]
