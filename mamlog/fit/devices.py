import math
from dataclasses import dataclass

import numpy as np

from mamlog.fit.monomial import Variable
from mamlog.fit.runs import TAG, Job

LOW = 1e9  # Hz, quasi-static admittances
RF = 2.44e9  # Hz
HIGH = 4 * RF  # Hz, second point of the r_b extrapolation
BIAS_STEP = 0.002  # V, of the DC sweep that finds each bias
CURRENT_TOLERANCE = 1e-3  # relative, of the AC run's operating current from its target
RF_CARD = "rfmode=1 pre_layout=1"  # every MOS instance of a sweep, as the tile netlists it


@dataclass(frozen=True)
class Transistor:
    """A transistor swept against size, output current and output voltage at fixed length.

    The size of a MOS is the finger count of one instance at a fixed finger width, because the kit's
    RF card adds a gate resistance and a fringe capacitance to each instance whatever its fingers.
    """

    name: str
    subcircuit: str
    size: Variable  # emitters, or fingers of one MOS instance
    current: Variable  # A into the collector, or A/um into the drain
    voltage: Variable  # V, collector-emitter or drain-source
    sizes: tuple
    currents: tuple
    voltages: tuple
    bulk: float  # V, source (emitter) to bulk (substrate), as in the tile
    input_low: float  # V, the range of the DC sweep of V_BE or V_GS
    input_high: float
    quantities: tuple  # (name, unit) of each fitted quantity
    density: bool = False  # the currents are per um of width
    length: float = 0.0  # um, MOS only
    finger_width: float = 0.0  # um, MOS only

    @property
    def variables(self):
        return (self.size, self.current, self.voltage)

    def instance(self, name, nodes, size):
        if self.subcircuit == "npn13G2":
            return f"X{name} {nodes} npn13G2 Nx={int(size)}"
        return (f"X{name} {nodes} {self.subcircuit} w={self.width(size):g}e-6 l={self.length:g}e-6 "
                f"ng={int(size)} {RF_CARD}")

    def width(self, size):
        """um of one MOS instance of size fingers."""
        return size * self.finger_width

    def drain_current(self, target, size):
        return target * self.width(size) if self.density else target


NPN = Transistor(
    name="npn13G2",
    subcircuit="npn13G2",
    size=Variable("emitters", "count", 3, 10),
    current=Variable("ic", "A", 0.8e-3, 3e-3),
    voltage=Variable("vce", "V", 0.3, 1.1),
    sizes=(3, 4, 6, 8, 10),
    currents=(0.8e-3, 1.2e-3, 1.8e-3, 2.4e-3, 3e-3),
    voltages=(0.3, 0.5, 0.8, 1.1),
    bulk=0.0,
    input_low=0.6,
    input_high=1.1,
    quantities=(("gm", "S"), ("c_be", "F"), ("c_bc", "F"), ("r_b", "ohm"), ("v_be", "V")),
)

LV_NMOS = Transistor(
    name="sg13_lv_nmos",
    subcircuit="sg13_lv_nmos",
    size=Variable("fingers", "count", 1, 16),
    current=Variable("density", "A/um", 10e-6, 60e-6),
    voltage=Variable("vds", "V", 0.1, 0.5),
    sizes=(1, 2, 4, 8, 16),
    currents=(10e-6, 14e-6, 20e-6, 29e-6, 42e-6, 60e-6),
    voltages=(0.1, 0.2, 0.35, 0.5),
    bulk=0.5,
    input_low=0.0,
    input_high=1.5,
    quantities=(("gm", "S"), ("g_ds", "S"), ("c_gs", "F"), ("c_gd", "F"), ("c_db", "F"), ("r_g", "ohm"),
                ("v_gs", "V")),
    length=0.13,
    finger_width=5.0,
    density=True,
)

HV_NMOS = Transistor(
    name="sg13_hv_nmos",
    subcircuit="sg13_hv_nmos",
    size=Variable("fingers", "count", 1, 32),
    current=Variable("density", "A/um", 3e-6, 24e-6),
    voltage=Variable("vds", "V", 0.3, 1.2),
    sizes=(1, 2, 4, 8, 16, 32),
    currents=(3e-6, 4.5e-6, 6.7e-6, 10e-6, 16e-6, 24e-6),
    voltages=(0.3, 0.6, 0.9, 1.2),
    bulk=0.7,
    input_low=0.0,
    input_high=3.0,
    quantities=LV_NMOS.quantities,
    length=0.45,
    finger_width=10.0,
    density=True,
)

TRANSISTORS = {device.name: device for device in (NPN, LV_NMOS, HV_NMOS)}


@dataclass(frozen=True)
class Varactor:
    """One instance of the inversion-mode sg13_hv_nmos: gate on the tank side, source and drain on vtune,
    bulk on VSS."""

    name: str = "varactor"
    fingers: tuple = (1, 2, 3, 4, 6, 9, 12, 18, 36)  # of one instance, each finger_width wide
    lengths: tuple = (0.45, 0.5, 0.55, 0.6)  # um
    gate_source: tuple = tuple(round(-2.0 + 0.125 * step, 3) for step in range(37))  # V, -2 to 2.5
    finger_width: float = 10.0  # um
    shift: float = 3.0  # V added to V_GS in the monomial, so that it stays positive
    quantities: tuple = (("c", "F"), ("r", "ohm"))

    @property
    def variables(self):
        return (
            Variable("fingers", "count", min(self.fingers), max(self.fingers)),
            Variable("length", "um", min(self.lengths), max(self.lengths)),
            Variable("vgs", "V", min(self.gate_source), max(self.gate_source), self.shift),
        )

    @property
    def sizes(self):
        """(fingers, length) of each instance of a sweep deck, in the order of its rows."""
        return [(fingers, length) for fingers in self.fingers for length in self.lengths]

    def tunes(self, corner):
        """The vtune points of a corner: both ends of the range and its middle."""
        return (0.0, corner.supply / 2, corner.supply)


VARACTOR = Varactor()


# DECKS

def _title(text):
    return f"{text}, written by mamlog.fit"


def bias_job(device, corner, size_index):
    """DC sweeps of the input voltage at each output voltage, for the bias of the AC run."""
    name = f"{device.name}-{corner.name}-{size_index}-dc"
    lines = [_title(f"{device.name} of size {device.sizes[size_index]:g} at {corner.name}, DC"),
             *corner.libraries(), f".temp {corner.celsius:g}"]
    lines += [f"Vin g 0 dc {device.input_low:g}", f"Vout d 0 dc {device.voltages[0]:g}",
              f"Vbulk b 0 dc {-device.bulk:g}", device.instance("Q", "d g 0 b", device.sizes[size_index])]
    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for step, voltage in enumerate(device.voltages):
        control += [
            f"alter vout dc = {voltage:g}",
            f"dc vin {device.input_low:g} {device.input_high:g} {BIAS_STEP:g}",
            "let current = -i(vout)",
            f"wrdata {name}-{step}.txt current",
            "destroy all",
        ]
    control += [".endc", ".end"]
    files = tuple(f"{name}-{step}.txt" for step in range(len(device.voltages)))
    return Job(name, "\n".join(lines + control) + "\n", 0, files)


def input_voltages(device, size, job, tables):
    """The input voltage of every (output voltage, current) point, interpolated in log current."""
    found = {}
    for (step, voltage), table in zip(enumerate(device.voltages), tables):
        sweep, current = np.asarray(table["v-sweep"]), np.asarray(table["current"])
        top = int(np.argmax(current))
        rising = current[: top + 1]
        if np.any(np.diff(rising) <= 0) or rising[0] <= 0:
            raise ValueError(f"{job.name}: the current does not rise steadily with the input at {voltage:g} V")
        for target in device.currents:
            current = device.drain_current(target, size)
            if not rising[0] <= current <= rising[-1]:
                raise ValueError(f"{job.name}: {current:g} A is not reached between {sweep[0]:g} V and "
                                 f"{sweep[top]:g} V at {voltage:g} V (at most {rising[-1]:g} A)")
            found[step, target] = float(np.interp(np.log(current), np.log(rising), sweep[: top + 1]))
    return found


def transistor_job(device, corner, size_index, inputs):
    """The AC run of one size at one corner, voltage-biased at the inputs that the DC run found.

    Copy a takes the AC drive on the input and copy b on the output, and every DC source is an AC
    short, so one run gives the whole admittance matrix.
    """
    bjt = device.subcircuit == "npn13G2"
    size = device.sizes[size_index]
    lines = [_title(f"{device.name} of size {size:g} at {corner.name}, AC"), *corner.libraries(),
             f".temp {corner.celsius:g}", f"Vbulk b 0 dc {-device.bulk:g}"]
    lines += ["Vina ga 0 dc 0 ac 1", "Vouta da 0 dc 0", device.instance("Qa", "da ga 0 b", size)]
    lines += ["Vinb gb 0 dc 0", "Voutb db 0 dc 0 ac 1", device.instance("Qb", "db gb 0 b", size)]

    frequencies = (LOW, RF, HIGH) if bjt else (LOW, RF)
    control = [".control", "set num_threads=1"]
    for step, voltage in enumerate(device.voltages):
        for target in device.currents:
            bias = inputs[step, target]
            control += [f"alter vina dc = {bias:.6f}", f"alter vinb dc = {bias:.6f}",
                        f"alter vouta dc = {voltage:g}", f"alter voutb dc = {voltage:g}", "op",
                        "let current = -i(vouta)", 'set current = "$&current"']
            words = [f"{bias:.6f}", f"{voltage:g}", "$current"]
            for index, frequency in enumerate(frequencies):
                control.append(f"ac lin 1 {frequency:g} {frequency:g}")
                for name, source in (("y11", "vina"), ("y21", "vouta"), ("y12", "vinb"), ("y22", "voutb")):
                    control += [f"let re = real(-i({source}))", f"let im = imag(-i({source}))",
                                f'set {name}r{index} = "$&re"', f'set {name}i{index} = "$&im"']
                    words += [f"${name}r{index}", f"${name}i{index}"]
            control += [f"echo {TAG} " + " ".join(words), "destroy all"]
    control += [".endc", ".end"]
    rows = len(device.currents) * len(device.voltages)
    return Job(f"{device.name}-{corner.name}-{size_index}", "\n".join(lines + control) + "\n", rows)


def varactor_job(varactor, corner, tune_index):
    tune = varactor.tunes(corner)[tune_index]
    lines = [_title(f"varactor at {corner.name}, vtune {tune:g} V"), *corner.libraries(),
             f".temp {corner.celsius:g}", f"Vt t 0 dc {tune:g}"]
    pairs = varactor.sizes
    for index, (fingers, length) in enumerate(pairs):
        width = fingers * varactor.finger_width
        lines += [f"Vg{index} g{index} 0 dc {tune:g} ac 1",
                  f"XV{index} t g{index} t 0 sg13_hv_nmos w={width:g}e-6 l={length:g}e-6 ng={fingers} {RF_CARD}"]
    control = [".control", "set num_threads=1"]
    for value in varactor.gate_source:
        bias = tune + value
        control += [f"alter vg{index} dc = {bias:g}" for index in range(len(pairs))]
        control += ["op", f"ac lin 1 {RF:g} {RF:g}"]
        for index in range(len(pairs)):
            control += [f"let re = real(-i(vg{index}))", f"let im = imag(-i(vg{index}))",
                        f"echo {TAG} {index} {bias:g} $&re $&im"]
        control.append("destroy all")
    control += [".endc", ".end"]
    name = f"{varactor.name}-{corner.name}-vtune{tune_index}"
    return Job(name, "\n".join(lines + control) + "\n", len(pairs) * len(varactor.gate_source))


# ROWS TO QUANTITIES

def transistor_points(device, size, rows):
    """Columns of size, current, voltage and every quantity, from the rows of one AC run.

    The current column holds the grid's target, so that the points lie on the fit's box. The
    operating current that the interpolated bias gave must lie within CURRENT_TOLERANCE of it.
    """
    bjt = device.subcircuit == "npn13G2"
    steps = 3 if bjt else 2
    width = 3 + 8 * steps
    points = {key: [] for key in ("size", "current", "voltage", *(name for name, _ in device.quantities))}
    omega = 2 * math.pi * LOW
    grid = [(voltage, target) for voltage in device.voltages for target in device.currents]
    if len(rows) != len(grid):
        raise ValueError(f"{device.name}: {len(rows)} rows, expected {len(grid)}")
    for row, (planned_voltage, target) in zip(rows, grid):
        if len(row) != width:
            raise ValueError(f"{device.name}: a row of {len(row)} values, expected {width}")
        bias, voltage, current = row[:3]
        wanted = device.drain_current(target, size)
        if not math.isclose(voltage, planned_voltage, rel_tol=1e-9) or abs(current / wanted - 1) > CURRENT_TOLERANCE:
            raise ValueError(f"{device.name} of size {size:g}: {current:g} A at {voltage:g} V, where the bias was "
                             f"set for {wanted:g} A at {planned_voltage:g} V")
        admittances = []
        for step in range(steps):
            values = row[3 + 8 * step: 11 + 8 * step]
            admittances.append({name: complex(values[2 * k], values[2 * k + 1])
                                for k, name in enumerate(("y11", "y21", "y12", "y22"))})
        low, rf = admittances[0], admittances[1]
        points["size"].append(size)
        points["current"].append(target)
        points["voltage"].append(voltage)
        points["gm"].append(low["y21"].real)
        if bjt:
            points["c_be"].append((low["y11"].imag + low["y12"].imag) / omega)
            points["c_bc"].append(-low["y12"].imag / omega)
            points["r_b"].append(series_resistance(1 / rf["y11"], 1 / admittances[2]["y11"]))
            points["v_be"].append(bias)
        else:
            points["g_ds"].append(low["y22"].real)
            points["c_gs"].append((low["y11"].imag + low["y12"].imag) / omega)
            points["c_gd"].append(-low["y12"].imag / omega)
            points["c_db"].append((low["y22"].imag + low["y12"].imag) / omega)
            points["r_g"].append((1 / rf["y11"]).real)
            points["v_gs"].append(bias)
    return {key: np.asarray(values) for key, values in points.items()}


def series_resistance(at_rf, at_high):
    """The high-frequency limit of Re(Z11), taking Re(Z11) less the limit to fall as 1/f^2."""
    ratio = (HIGH / RF) ** 2
    return (ratio * at_high.real - at_rf.real) / (ratio - 1)


def varactor_points(varactor, tune, rows):
    pairs = varactor.sizes
    points = {key: [] for key in ("fingers", "length", "vgs", "c", "r")}
    omega = 2 * math.pi * RF
    for row in rows:
        if len(row) != 4:
            raise ValueError(f"varactor: a row of {len(row)} values, expected 4")
        index, bias, real, imaginary = row
        impedance = 1 / complex(real, imaginary)
        fingers, length = pairs[int(index)]
        points["fingers"].append(fingers)
        points["length"].append(length)
        points["vgs"].append(round(bias - tune, 6))
        points["c"].append(-1 / (omega * impedance.imag))
        points["r"].append(impedance.real)
    return {key: np.asarray(values) for key, values in points.items()}
