import os
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pytest

import spice_run
from mamlog import netlist, spiral
from mamlog.design import DesignError, load
from spice_run import SpiceRunError

ROOT = Path(__file__).resolve().parents[1]
SIM = spice_run.CASES / "sim"
CELLS = ("lmv_gm", "lmv_core")
SPIRALS = ROOT / "models" / "spiral.spice"
INCLUDES = ("spiral.spice", "lmv_gm.spice", "lmv_core.spice", "lmv_core_bench.spice")
TANK = "v(xdut.tkp,xdut.tkn)"
WAVE = "wave.txt"

STEP = 5e-12  # s, also the maximum step
KICK = 0.01  # V on each tank node about the supply


@dataclass(frozen=True)
class Corner:
    name: str
    libraries: tuple
    supply: float  # V
    celsius: float
    bias: float  # V on vbb


# CORNER

# The bias was found once with a .dc sweep of Vbb on this bench at ss_hot (vtune at the
# supply), 0.80 V to 0.90 V in 5 mV steps, reading @q.xdut.xgm.xq1.qnpn13g2[ic]. Q1 drew
# 2.346 mA at 0.830 V and 2.473 mA at 0.835 V, so 0.832 V gives about 2.4 mA.
SS_HOT = Corner(
    name="ss_hot",
    libraries=(
        ("cornerMOSlv.lib", "mos_ss"),
        ("cornerMOShv.lib", "mos_ss"),
        ("cornerHBT.lib", "hbt_wcs"),
        ("cornerRES.lib", "res_wcs"),
        ("cornerCAP.lib", "cap_wcs"),
    ),
    supply=1.425,
    celsius=85.0,
    bias=0.832,
)

# Found the same way at ss_cold: 0.911 V gives about 2.4 mA.
SS_COLD = Corner(
    name="ss_cold",
    libraries=SS_HOT.libraries,
    supply=1.425,
    celsius=-40.0,
    bias=0.911,
)

# Found the same way on the core of the instance form, by interpolation in 1 mV steps.
TT = Corner(
    name="tt",
    libraries=(
        ("cornerMOSlv.lib", "mos_tt"),
        ("cornerMOShv.lib", "mos_tt"),
        ("cornerHBT.lib", "hbt_typ"),
        ("cornerRES.lib", "res_typ"),
        ("cornerCAP.lib", "cap_typ"),
    ),
    supply=1.5,
    celsius=27.0,
    bias=0.846,
)

FF_HOT = Corner(
    name="ff_hot",
    libraries=(
        ("cornerMOSlv.lib", "mos_ff"),
        ("cornerMOShv.lib", "mos_ff"),
        ("cornerHBT.lib", "hbt_bcs"),
        ("cornerRES.lib", "res_bcs"),
        ("cornerCAP.lib", "cap_bcs"),
    ),
    supply=1.575,
    celsius=85.0,
    bias=0.779,
)

CORNERS = (TT, SS_COLD, SS_HOT, FF_HOT)
BAND = (2.40e9, 2.48e9)  # Hz


# BENCH

def files(design=ROOT / "designs" / "lmv.toml"):
    cells = load(design)
    written = {f"{name}.spice": spiral.with_coupling(netlist.cell_text(cells, name)) for name in CELLS}
    written["spiral.spice"] = SPIRALS.read_text()
    written["lmv_core_bench.spice"] = (SIM / "lmv_core_bench.spice").read_text()
    return written


def deck(corner, tune, stop, probes=(), step=STEP):
    """Top deck of one transient run, writing the tank voltage and the probes to wave.txt."""
    vectors = " ".join((TANK, *probes))
    lines = [f"lmv_core transient at {corner.name}, vtune {tune:g} V"]
    lines += [f".lib {library} {section}" for library, section in corner.libraries]
    lines += [
        f".temp {corner.celsius:g}",
        f".param supply={corner.supply:g} tune={tune:g} bias={corner.bias:g} kick={KICK:g}",
        *(f".include {name}" for name in INCLUDES),
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(("xdut.tkp", "xdut.tkn", *probes)),
        f"tran {step:g} {stop:g} 0 {step:g}",
        "let last_time = time[length(time)-1]",
        "print last_time",
        f"wrdata {WAVE} {vectors}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# WAVEFORM

def window(wave, name, start):
    missing = [column for column in ("time", name) if column not in wave]
    if missing:
        raise SpiceRunError(f"no {', '.join(missing)} in the wave file")
    time = np.asarray(wave["time"])
    value = np.asarray(wave[name])
    keep = time >= start
    if np.count_nonzero(keep) < 2:
        raise SpiceRunError(f"fewer than two points of {name} after {start:g} s")
    return time[keep], value[keep]


def amplitude(value):
    return (np.max(value) - np.min(value)) / 2


def frequency(time, value):
    """From the rising zero crossings, or None when there are fewer than two."""
    rising = np.flatnonzero((value[:-1] < 0) & (value[1:] >= 0))
    if len(rising) < 2:
        return None
    fraction = -value[rising] / (value[rising + 1] - value[rising])
    crossings = time[rising] + fraction * (time[rising + 1] - time[rising])
    return (len(crossings) - 1) / (crossings[-1] - crossings[0])


def oscillation(wave, start):
    """Amplitude and frequency of the tank after start, the frequency None when it does not swing."""
    time, value = window(wave, TANK, start)
    swing = amplitude(value)
    if swing <= KICK:
        return swing, None
    return swing, frequency(time, value)


# CORE TRANSIENT

def run_to_the_end(folder, corner, stop=20e-9, step=STEP):
    """Run the core with vtune at the supply, fail unless tran reaches stop, and print the tank."""
    spice_run.prepare(folder, deck(corner, corner.supply, stop, step=step), files())
    result = spice_run.run(folder)
    tail = "\n".join(result.log.splitlines()[-20:])
    assert result.returncode == 0, f"ngspice exited {result.returncode}:\n{tail}"

    last_time = spice_run.values(result.log, ["last_time"])["last_time"]
    assert last_time == pytest.approx(stop, rel=1e-9), f"tran stopped at {last_time:g} s:\n{tail}"

    swing, hertz = oscillation(spice_run.table(folder / WAVE), stop - 5e-9)
    oscillates = f"{hertz / 1e9:.3f} GHz" if hertz else "no oscillation"
    print(f"\n{corner.name}, vtune {corner.supply:g} V, {step * 1e12:g} ps step: tank amplitude {swing:.3f} V "
          f"over the last 5 ns, {oscillates}, {result.cpu_seconds:.1f} s CPU")


def test_core_runs_to_the_end_at_ss_hot(tmp_path):
    run_to_the_end(tmp_path, SS_HOT)


# With the stand-in spirals a 5 ps step stopped this run near 1.4 ns on node ifa, through the NQS
# part of the kit's lv RF card at -40 C (tests/cases/probes/lv_rf_cold.spice still stops). With the
# spiral model and one instance a device it ran to the end; with the instance form it stops again.
@pytest.mark.xfail(strict=True, reason=(
    "listed miss: with the instance form the core stops between 0.8 ns and 1.2 ns at a 5 ps step at ss_cold"
    " ('Timestep too small' on node ifa), as the switching pair alone does; a 2 ps step runs to the end"))
def test_core_runs_to_the_end_at_ss_cold(tmp_path):
    run_to_the_end(tmp_path, SS_COLD)


def test_core_runs_to_the_end_at_ss_cold_with_a_2_ps_step(tmp_path):
    run_to_the_end(tmp_path, SS_COLD, step=2e-12)


# THE BAND AT EVERY CORNER

def tank_run(job):
    """Frequency and amplitude of the tank over the last 10 ns of one run."""
    folder, corner, tune, stop, step = job
    spice_run.prepare(folder, deck(corner, tune, stop, step=step), files())
    result = spice_run.run(folder)
    swing, hertz = oscillation(spice_run.table(folder / WAVE), stop - 10e-9)
    return swing, hertz, result.cpu_seconds


def band_misses(readings):
    """Each (corner, vtune, frequency or None) that leaves the band uncovered: a frequency at
    vtune = 0 not under its low edge, one at the top of vtune not over its high edge, or none."""
    misses = []
    for name, tune, hertz in readings:
        low_end = tune == 0.0
        if hertz is None or (low_end and hertz >= BAND[0]) or (not low_end and hertz <= BAND[1]):
            reading = f"{hertz / 1e9:.4f} GHz" if hertz else "no oscillation"
            misses.append(f"{name} at vtune {tune:g} V: {reading}")
    return misses


def test_the_tank_covers_the_band_at_every_corner(tmp_path):
    # The amplitude settles within 20 ns. Runs of 300 ns outside CI, on the same form with the
    # tank at d 110 um, moved the frequency by under 1 MHz after 20 ns at tt, ss_cold and ff_hot.
    # ss_cold takes a 2 ps step (see above).
    stop = 30e-9
    jobs = [(tmp_path / f"{corner.name}-{end}", corner, tune, stop, 2e-12 if corner is SS_COLD else STEP)
            for corner in CORNERS for end, tune in (("low", 0.0), ("high", corner.supply))]
    workers = max(1, min(len(jobs), len(os.sched_getaffinity(0))))
    with ProcessPoolExecutor(workers) as pool:
        found = list(pool.map(tank_run, jobs))
    print()
    for (_, corner, tune, _, step), (swing, hertz, cpu) in zip(jobs, found):
        reading = f"{hertz / 1e9:.4f} GHz" if hertz else "no oscillation"
        print(f"{corner.name}, vtune {tune:g} V, {step * 1e12:g} ps step: {reading}, {swing:.3f} V, {cpu:.0f} s CPU")
    assert not band_misses([(corner.name, tune, hertz) for (_, corner, tune, _, _), (_, hertz, _) in zip(jobs, found)])


@pytest.mark.parametrize("tune, hertz, missed", [
    (0.0, 2.3999e9, False), (0.0, 2.4e9, True), (0.0, 2.4001e9, True),
    (1.5, 2.4801e9, False), (1.5, 2.48e9, True), (1.5, 2.4799e9, True),
    (0.0, None, True), (1.5, None, True),
])
def test_the_band_check_at_each_edge(tune, hertz, missed):
    assert bool(band_misses([("tt", tune, hertz)])) == missed


def test_the_band_check_names_every_miss_in_either_order():
    readings = [("tt", 0.0, 2.41e9), ("ff_hot", 1.575, 2.47e9)]
    assert band_misses(readings) == ["tt at vtune 0 V: 2.4100 GHz", "ff_hot at vtune 1.575 V: 2.4700 GHz"]
    assert band_misses(readings[::-1]) == ["ff_hot at vtune 1.575 V: 2.4700 GHz", "tt at vtune 0 V: 2.4100 GHz"]


# TANK SPIRAL

def test_tank_spiral_is_about_7_3_nh(tmp_path):
    tank = netlist.device("XLt", load(ROOT / "designs" / "lmv.toml").lmv_core.tank, "la 0 lb 0").line()
    coupled = spiral.with_coupling(tank)
    inductance, resistance = spice_run.spiral_at_rf(tmp_path, coupled, SPIRALS.read_text())
    print(f"\ninductor3 tank at 2.44 GHz, lc grounded, {coupled.split()[-1]}: {inductance * 1e9:.3f} nH,"
          f" {resistance:.2f} ohm")
    assert inductance == pytest.approx(7.3e-9, rel=0.03)


# FAILURE PATHS

def test_bench_of_missing_design_fails(tmp_path):
    with pytest.raises(DesignError, match="cannot read"):
        files(tmp_path / "missing.toml")


def test_missing_wave_file_fails(tmp_path):
    with pytest.raises(SpiceRunError, match="wrote no"):
        spice_run.table(tmp_path / WAVE)


def test_garbled_wave_file_fails(tmp_path):
    path = tmp_path / WAVE
    path.write_text(f"time {TANK}\n 0.0 1.0\n 5e-12 garbled\n")
    with pytest.raises(SpiceRunError, match="unparsed"):
        spice_run.table(path)

    path.write_text(f"time {TANK}\n 0.0 1.0 2.0\n")
    with pytest.raises(SpiceRunError, match="columns"):
        spice_run.table(path)

    path.write_text(f"time {TANK}\n")
    with pytest.raises(SpiceRunError, match="no data"):
        spice_run.table(path)


def test_wave_without_the_window_fails():
    with pytest.raises(SpiceRunError, match="fewer than two points"):
        oscillation({"time": [0.0, 1e-9], TANK: [0.0, 0.1]}, 15e-9)


def test_wave_without_the_tank_fails():
    with pytest.raises(SpiceRunError, match="no v"):
        oscillation({"time": [0.0, 1e-9]}, 0.0)


def test_quiet_tank_has_no_frequency():
    time = np.linspace(0, 5e-9, 1001)
    assert oscillation({"time": time, TANK: 0.005 * np.sin(2 * np.pi * 2.4e9 * time)}, 0.0)[1] is None
    assert frequency(time, np.ones_like(time)) is None


def test_frequency_of_a_sine():
    time = np.linspace(0, 5e-9, 1001)
    swing, hertz = oscillation({"time": time, TANK: 0.7 * np.sin(2 * np.pi * 2.4e9 * time + 0.3)}, 0.0)
    assert swing == pytest.approx(0.7, rel=1e-3)
    assert hertz == pytest.approx(2.4e9, rel=1e-3)
