import math
import resource
from concurrent.futures import FIRST_EXCEPTION, ProcessPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from mamlog import netlist, spiral
from mamlog.design import Design, Rppd
from mamlog.fit.runs import Job, RunError, corners, run_all

MODELS = Path(__file__).resolve().parents[1] / "models" / "spiral.spice"
WAVE = "wave.txt"
BOLTZMANN = 1.380649e-23  # J/K
CHARGE = 1.602176634e-19  # C

# BOARD
SOURCE = 50.0  # ohm
POWER_DBM = -60.0  # available from the source
CENTRE = 2.44e9  # Hz
LG = 3.3e-9  # H, off-chip
LG_QUALITY = 30.0  # at CENTRE, as a series resistor
BLOCK = 100e-12  # F, DC block into rf
BOARD = 10e3  # ohm across the pins
BOARD_CAPACITANCE = 2e-12  # F from each pin to ground

# CORE BIAS
VVAR = 1.2  # V
VLO = 1.1  # V
KICK = 0.01  # V on each tank node about the supply
COPY = 0.01  # V across each copy of a resistor

# TIMING
STEP = 5e-12  # s, also the largest step
# The LO of the last settling run reads up to 0.2 MHz off the LO of the conversion run, so the RF
# tone is placed to keep the IF under 2 MHz and the window is one IF period at 1.56 MHz.
IF = 1.8e6  # Hz, the RF tone's place above the LO of the last settling run
BEGIN = 40e-9  # s, start of the measurement window
WINDOW = 640e-9  # s
SETTLE_STOP = 30e-9  # s
SETTLE_BEGIN = 18e-9  # s, start of the means of a settling run
SETTLE_ROUNDS = 5
# The base current's means over a settling window wobble by about 0.01 uA, or 55 uV through R_base,
# so rf is held no tighter than vp and vn.
SETTLE_TOLERANCE = (1e-4, 1e-4, 1e-4)  # V, of the residuals of vp, vn and rf

# MEASUREMENT LIMITS
LEAST_SWING = 0.1  # V, tank amplitude under which the core does not oscillate
LEAST_CROSSINGS = 3  # rising zero crossings of the tank in a window
POINTS_PER_PERIOD = 8  # least samples per RF period in a window
LEAST_PORT = 0.1  # of the source's EMF, the least RF amplitude at the port plane

# VECTORS
TANK = "v(xdut.tkp,xdut.tkn)"
COLLECTOR = "@q.xdut.xgm.xq1.qnpn13g2[ic]"
BASE = "@q.xdut.xgm.xq1.qnpn13g2[ib]"
IF_NODES = "v(ifa,ifb)"
PINS = "v(pina,pinb)"
PORT = "port"
RF = "rf"
GATES = ("xdut.vp", "xdut.vn")
LOAD_COPY = "i(vload)"
BASE_COPY = "i(vbase)"


class ConversionError(RuntimeError):
    pass


@dataclass(frozen=True)
class Setting:
    bias: float  # V on vbb, about 2.4 mA in Q1
    tune: float  # V on vtune, the LO near CENTRE


# vbb from the DC sweep of tests/test_transient.py. vtune from runs of the base design in this bench
# (R_o of 0.5 um by 1 um) at 0.30 V, 0.45 V, 0.60 V and 0.75 V, which read 2.423 GHz, 2.469 GHz,
# 2.505 GHz and 2.536 GHz after 50 ns, interpolated to 2.44 GHz. Settled runs at 0.36 V read 2.4417 GHz.
SETTINGS = {"ss_hot": Setting(bias=0.832, tune=0.36)}


@dataclass(frozen=True)
class Start:
    """Initial values of the slow nodes; rf None leaves it at the operating point."""

    vp: float
    vn: float
    rf: float | None = None


@dataclass(frozen=True)
class Case:
    name: str
    design: Design
    series: Rppd  # R_o, from each of ifa and ifb to its pin
    corner: str = "ss_hot"


@dataclass(frozen=True)
class Conversion:
    f_lo: float  # Hz
    f_if: float  # Hz
    k: float  # IF current in R_L over the RF current of Q1's collector
    gain_db: float  # pins over the port plane
    port: float  # V, amplitude at f_RF
    pin: float  # V, differential amplitude at f_IF
    collector: float  # A, amplitude at f_RF
    r_load: float  # ohm at the corner
    lo_drift: float  # Hz, second half of the window less the first
    cpu_seconds: float  # every ngspice run of the case, settling included


@dataclass(frozen=True)
class Settling:
    start: Start  # as the run began, rf included
    residuals: tuple  # V: mean vp - vvar, mean vn - vvar, mean rf + R_b I_B - vbb
    slope: float  # first guess of d residual / d rf
    f_lo: float  # Hz

    @property
    def values(self):
        return (self.start.vp, self.start.vn, self.start.rf)

    @property
    def settled(self):
        return all(abs(residual) <= tolerance for residual, tolerance in zip(self.residuals, SETTLE_TOLERANCE))


# DECK

def available_emf(power_dbm=POWER_DBM):
    """Peak EMF of the source that gives power_dbm into a matched load."""
    return math.sqrt(8 * SOURCE * 10 ** (power_dbm / 10) * 1e-3)


def deck(case, corner, setting, start, stop, begin, rf=None):
    """One transient of lmv_core with the board's parts; rf None leaves the source off."""
    design = case.design
    kind = f"conversion, RF {rf:.6g} Hz" if rf else "settling"
    lines = [f"lmv_core {case.name} at {corner.name}, {kind}, written by mamlog.conversion"]
    lines += corner.libraries()
    lines.append(f".temp {corner.celsius:g}")
    lines += [spiral.with_coupling(netlist.cell_text(design, name)) for name in ("lmv_gm", "lmv_core")]
    lines.append(MODELS.read_text())

    # SUPPLY AND BIAS
    lines += [f"Vdd vdd 0 dc {corner.supply!r}", f"Vtune vtune 0 dc {setting.tune!r}", f"Vvar vvar 0 dc {VVAR!r}",
              f"Vlo vlo 0 dc {VLO!r}", f"Vbb vbb 0 dc {setting.bias!r}"]

    # SOURCE, LG AND DC BLOCK
    wave = f" sin(0 {available_emf()!r} {rf!r})" if rf else ""
    lines += [f"Vsource source 0 dc 0{wave}", f"Rsource source port {SOURCE!r}", f"Lg port lg {LG!r}",
              f"Rlg lg block {2 * math.pi * CENTRE * LG / LG_QUALITY!r}", f"Cblock block rf {BLOCK!r}"]

    # DEVICE UNDER TEST
    lines.append("Xdut rf ifa ifb vtune vbb vlo vvar vdd 0 lmv_core")

    # SERIES RESISTORS AND BOARD LOAD
    lines += [netlist.device("XRoa", case.series, "ifa pina 0").line(),
              netlist.device("XRob", case.series, "ifb pinb 0").line(),
              f"Cpina pina 0 {BOARD_CAPACITANCE!r}", f"Cpinb pinb 0 {BOARD_CAPACITANCE!r}", f"Rboard pina pinb {BOARD!r}"]

    # COPIES OF R_L AND R_BASE
    lines += [f"Vload load 0 dc {COPY!r}", netlist.device("XRload", design.lmv_core.r_load, "load 0 0").line(),
              f"Vbase base 0 dc {COPY!r}", netlist.device("XRbase", design.lmv_gm.r_base, "base 0 0").line()]

    # START
    values = {"xdut.tkp": corner.supply + KICK, "xdut.tkn": corner.supply - KICK, "xdut.vp": start.vp,
              "xdut.vn": start.vn}
    if start.rf is not None:
        values["rf"] = start.rf
    lines.append(".ic " + " ".join(f"v({node})={value!r}" for node, value in values.items()))

    if rf:
        saved = ["xdut.tkp", "xdut.tkn", "ifa", "ifb", "pina", "pinb", PORT, COLLECTOR, "vload#branch"]
        written = [TANK, IF_NODES, PINS, PORT, COLLECTOR, LOAD_COPY]
    else:
        saved = ["xdut.tkp", "xdut.tkn", *GATES, RF, BASE, "vbase#branch"]
        written = [TANK, *GATES, RF, BASE, BASE_COPY]
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(saved),
        f"tran {STEP!r} {stop!r} {begin!r} {STEP!r}",
        "linearize",
        f"wrdata {WAVE} " + " ".join(written),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# WAVEFORMS

def span(wave, names, begin, end):
    """Time and the named columns from begin to end; the run must have reached end."""
    missing = [name for name in ("time", *names) if name not in wave]
    if missing:
        raise ConversionError(f"no {', '.join(missing)} in the wave file")
    time = np.asarray(wave["time"], dtype=float)
    if time.size == 0 or time[-1] < end - STEP / 2:
        reached = f"{time[-1]:.6g} s" if time.size else "no time point"
        raise ConversionError(f"the run stopped at {reached}, before the end of its window at {end:.6g} s")
    keep = (time >= begin - STEP / 2) & (time <= end + STEP / 2)
    return time[keep], {name: np.asarray(wave[name], dtype=float)[keep] for name in names}


def rising(time, value):
    """Times of the rising zero crossings, interpolated."""
    index = np.flatnonzero((value[:-1] < 0) & (value[1:] >= 0))
    fraction = -value[index] / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def crossings(time, tank):
    """The tank's rising zero crossings; a tank that does not swing fails."""
    if time.size < 2:
        raise ConversionError(f"{time.size} points of the tank in the window")
    swing = (np.max(tank) - np.min(tank)) / 2
    found = rising(time, tank)
    if swing < LEAST_SWING or found.size < LEAST_CROSSINGS:
        raise ConversionError(f"the tank does not oscillate: {swing:.4g} V of amplitude and {found.size} rising zero "
                              f"crossings from {time[0]:.6g} s to {time[-1]:.6g} s")
    return found


def frequency(found):
    return float((found.size - 1) / (found[-1] - found[0]))


def lo(time, tank):
    """The LO over the window and its drift, from the tank's rising zero crossings."""
    found = crossings(time, tank)
    middle = (time[0] + time[-1]) / 2
    halves = found[found < middle], found[found >= middle]
    if min(half.size for half in halves) < 2:
        raise ConversionError(f"too few rising zero crossings of the tank in one half of the window ({found.size})")
    return frequency(found), frequency(halves[1]) - frequency(halves[0])


def amplitudes(time, value, frequencies, trend=False):
    """The amplitude of each frequency by one least-squares fit, beside a constant and, with trend, a slope."""
    elapsed = time - time[0]
    columns = [np.ones_like(elapsed)]
    if trend:
        columns.append(elapsed / elapsed[-1] - 0.5)
    for hertz in frequencies:
        phase = 2 * math.pi * hertz * elapsed
        columns += [np.cos(phase), np.sin(phase)]
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), value, rcond=None)
    first = len(columns) - 2 * len(frequencies)
    return [float(math.hypot(solution[first + 2 * index], solution[first + 2 * index + 1]))
            for index in range(len(frequencies))]


def average(time, value, start, stop):
    """The mean from start to stop by the trapezoid rule, with both ends interpolated."""
    inside = (time > start) & (time < stop)
    times = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
    return float(np.trapezoid(values, times) / (stop - start))


def resistance(current):
    """Ohms of a resistor copy from its source's current over the window."""
    value = -COPY / float(np.mean(current))
    if not math.isfinite(value) or value <= 0:
        raise ConversionError(f"a copy of a resistor drew {np.mean(current):.6g} A from {COPY:g} V")
    return value


# MEASUREMENT

def measure(wave, f_rf, begin=BEGIN, end=BEGIN + WINDOW, cpu_seconds=0.0):
    """The conversion figures of one run over its window."""
    time, values = span(wave, (TANK, COLLECTOR, IF_NODES, PINS, PORT, LOAD_COPY), begin, end)
    least = math.ceil(POINTS_PER_PERIOD * f_rf * (end - begin))
    if time.size < least:
        raise ConversionError(f"{time.size} points from {begin:.6g} s to {end:.6g} s, under the {least} that "
                              f"{POINTS_PER_PERIOD} a period at {f_rf / 1e9:.6g} GHz need")

    f_lo, drift = lo(time, values[TANK])
    f_if = f_rf - f_lo
    if f_if * (end - begin) < 1:
        raise ConversionError(f"the window of {(end - begin) * 1e9:.6g} ns is shorter than one IF period at "
                              f"{f_if / 1e6:.6g} MHz (RF {f_rf / 1e9:.6g} GHz, LO {f_lo / 1e9:.6g} GHz)")

    # The LO's own lines sit one and two IF spacings from the RF tone, so they are fitted beside it.
    # The IF nodes carry tens of mV of LO ripple, which leaks about 1% into a lone IF sine over one
    # IF period, so the ripple's first three harmonics are fitted beside the IF.
    lines = (f_rf, f_lo, 2 * f_lo - f_rf, 2 * f_lo)
    collector = amplitudes(time, values[COLLECTOR], lines)[0]
    port = amplitudes(time, values[PORT], lines)[0]
    ripple = (f_if, f_lo, 2 * f_lo, 3 * f_lo)
    if_voltage = amplitudes(time, values[IF_NODES], ripple, trend=True)[0]
    pin = amplitudes(time, values[PINS], ripple, trend=True)[0]
    if port < LEAST_PORT * available_emf():
        raise ConversionError(f"no RF tone at the port: {port:.4g} V against {available_emf():.4g} V of EMF")
    if not collector > 0 or not pin > 0:
        raise ConversionError(f"no conversion: {collector:.4g} A of RF in Q1's collector and {pin:.4g} V at the pins")
    r_load = resistance(values[LOAD_COPY])
    return Conversion(f_lo=f_lo, f_if=f_if, k=if_voltage / r_load / collector, gain_db=20 * math.log10(pin / port),
                      port=port, pin=pin, collector=collector, r_load=r_load, lo_drift=drift, cpu_seconds=cpu_seconds)


def settling(wave, bias, celsius, begin=SETTLE_BEGIN, end=SETTLE_STOP):
    """How far the slow nodes of a run without RF are from their settled values, over whole LO periods.

    In a settled run no current flows on average through the varactor gate resistors, so vp and vn
    average vvar, nor through the DC block, so R_base carries the base current alone.
    """
    names = (TANK, *GATES, RF, BASE, BASE_COPY)
    first, whole = span(wave, names, 0.0, end)
    if first.size == 0 or first[0] > STEP / 2:
        raise ConversionError("the wave of a settling run does not start at 0 s, so it holds no start values")
    time, values = span(wave, names, begin, end)
    found = crossings(time, values[TANK])

    def mean(name):
        return average(time, values[name], found[0], found[-1])

    r_base = resistance(values[BASE_COPY])
    base_current = mean(BASE)
    thermal = BOLTZMANN * (celsius + 273.15) / CHARGE
    start = Start(*(float(whole[name][0]) for name in (*GATES, RF)))
    residuals = (mean(GATES[0]) - VVAR, mean(GATES[1]) - VVAR, mean(RF) + r_base * base_current - bias)
    return Settling(start, residuals, 1 + r_base * base_current / thermal, frequency(found))


def next_start(history):
    """A Newton step on each slow node, its slope from its last two runs once there are two.

    The varactor gates start with a slope of one, which the charge they keep through the start-up
    nearly gives. The base starts with 1 + R_b I_B / V_T, because the base current follows it.
    """
    last = history[-1]
    slopes = [1.0, 1.0, last.slope]
    if len(history) > 1:
        previous = history[-2]
        for index in range(3):
            step = last.values[index] - previous.values[index]
            if step != 0:
                slope = (last.residuals[index] - previous.residuals[index]) / step
                if slope > 0:
                    slopes[index] = slope
    return Start(*(value - residual / slope for value, residual, slope in zip(last.values, last.residuals, slopes)))


# RUNS

def setting_of(corner):
    if corner not in SETTINGS:
        raise ConversionError(f"no bench setting of vbb and vtune for corner {corner}; there is one for "
                              f"{', '.join(SETTINGS)}")
    return SETTINGS[corner]


def ngspice(job, folder):
    try:
        return run_all([job], folder)[job.name][0]
    except RunError as error:
        raise ConversionError(str(error)) from None


def run(case, folder, corner_table=None):
    """Settle the slow nodes in short runs without RF, then run and measure the conversion."""
    corner = (corner_table or corners())[case.corner]
    setting = setting_of(case.corner)
    folder = Path(folder)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)

    # SETTLING
    history = []
    start = Start(VVAR, VVAR)
    for index in range(SETTLE_ROUNDS):
        job = Job(f"{case.name}-settle{index}", deck(case, corner, setting, start, SETTLE_STOP, 0.0), 0, (WAVE,))
        try:
            history.append(settling(ngspice(job, folder), setting.bias, corner.celsius))
        except ConversionError as error:
            raise ConversionError(f"{job.name}: {error}") from None
        if history[-1].settled:
            break
        start = next_start(history)
    else:
        residuals = ", ".join(f"{value * 1e3:.3f} mV" for value in history[-1].residuals)
        raise ConversionError(f"{case.name}: vp, vn and rf are still off by {residuals} after {SETTLE_ROUNDS} runs")

    # CONVERSION
    rf = history[-1].f_lo + IF
    job = Job(f"{case.name}-conversion", deck(case, corner, setting, history[-1].start, BEGIN + WINDOW, BEGIN, rf), 0,
              (WAVE,))
    wave = ngspice(job, folder)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    try:
        return measure(wave, rf, cpu_seconds=cpu)
    except ConversionError as error:
        raise ConversionError(f"{job.name}: {error}") from None


def run_cases(cases, folder, workers=1):
    """Each case in a process of its own, at most workers at a time, each in its own run folder."""
    if workers < 1:
        raise ConversionError(f"{workers} workers")
    names = [case.name for case in cases]
    if len(set(names)) != len(names):
        raise ConversionError("two cases share a name, and so a run folder")
    folder = Path(folder)
    corner_table = corners()
    # resource.getrusage counts the children of a whole process, so each worker runs one case at a time
    with ProcessPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run, case, folder / case.name, corner_table) for case in cases]
        done, _ = wait(futures, return_when=FIRST_EXCEPTION)
        failed = [future for future in futures if future in done and future.exception() is not None]
        if failed:
            for future in futures:
                future.cancel()
            raise failed[0].exception()
    return [future.result() for future in futures]
