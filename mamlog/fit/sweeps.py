import csv
import math
import os
import resource
import shutil
import tempfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from mamlog import spiral
from mamlog.fit import devices
from mamlog.fit.monomial import Variable
from mamlog.fit.runs import corners, run_all

HEADER = "# sweep {name}, written by mamlog.fit; not for editing"
SPIRALS = tuple(spiral.RECORDS)
SPIRAL_QUANTITIES = (("inductance", "H"), ("resistance", "ohm"), ("c_oxide", "F"), ("r_substrate", "ohm"),
                     ("c_substrate", "F"), ("g_shunt", "S"), ("coupling", "1"))
SPIRAL_VARIABLES = {
    "inductor2": (Variable("diameter", "um", 40, 300), Variable("width", "um", 2, 15), Variable("turns", "count", 1, 6)),
    "inductor3": (Variable("diameter", "um", 40, 300), Variable("width", "um", 2, 15), Variable("turns", "count", 2, 6)),
}


class SweepError(RuntimeError):
    pass


@dataclass(frozen=True)
class Sweep:
    """A named set of points: one column per variable and per quantity."""

    name: str
    kind: str  # transistor, varactor or spiral
    device: str
    corner: str  # empty for the spiral model, which has no corners
    variables: tuple  # Variable
    quantities: tuple  # (name, unit)
    points: int  # rows of a complete sweep file
    vtune: float | None = None

    @property
    def columns(self):
        return [variable.name for variable in self.variables] + [name for name, _ in self.quantities]


# THE SWEEPS

def variables(device):
    """The variables of a device's sweeps, in the order of its fits."""
    if device in devices.TRANSISTORS:
        return devices.TRANSISTORS[device].variables
    if device == devices.VARACTOR.name:
        return devices.VARACTOR.variables
    if device in SPIRAL_VARIABLES:
        return SPIRAL_VARIABLES[device]
    raise SweepError(f"no sweep of a device {device}")


def planned(corner_table=None):
    """Every sweep of the fit target, in a fixed order."""
    corner_table = corner_table or corners()
    found = []
    for device in devices.TRANSISTORS.values():
        count = len(device.sizes) * len(device.currents) * len(device.voltages)
        for corner in corner_table.values():
            found.append(Sweep(f"{device.name}-{corner.name}", "transistor", device.name, corner.name,
                               device.variables, device.quantities, count))
    varactor = devices.VARACTOR
    for corner in corner_table.values():
        for index, tune in enumerate(varactor.tunes(corner)):
            count = len(varactor.sizes) * len(varactor.gate_source)
            found.append(Sweep(f"varactor-{corner.name}-vtune{index}", "varactor", varactor.name, corner.name,
                               varactor.variables, varactor.quantities, count, tune))
    for model in SPIRALS:
        quantities = SPIRAL_QUANTITIES if model == "inductor3" else SPIRAL_QUANTITIES[:-1]
        found.append(Sweep(f"spiral-{model}", "spiral", model, "", SPIRAL_VARIABLES[model], quantities,
                           len(spiral.legal_points(model))))
    return found


def select(sweeps, names):
    if not names:
        return list(sweeps)
    known = {sweep.name: sweep for sweep in sweeps}
    unknown = [name for name in names if name not in known]
    if unknown:
        raise SweepError(f"no sweep {', '.join(unknown)}; the sweeps are {', '.join(known)}")
    return [known[name] for name in names]


# RUNNING

def run(sweeps, folder, workers=1):
    """Run the sweeps and write one CSV a sweep into folder; returns ngspice's CPU seconds."""
    folder = Path(folder)
    corner_table = corners()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    columns = {}

    # transistors: a DC run finds each bias, then an AC run at it
    transistor_sweeps = [sweep for sweep in sweeps if sweep.kind == "transistor"]
    plans = []
    for sweep in transistor_sweeps:
        device = devices.TRANSISTORS[sweep.device]
        for index in range(len(device.sizes)):
            plans.append((sweep, device, corner_table[sweep.corner], index))
    bias_jobs = [devices.bias_job(device, corner, index) for _, device, corner, index in plans]
    varactor_sweeps = [sweep for sweep in sweeps if sweep.kind == "varactor"]
    varactor_jobs = [devices.varactor_job(devices.VARACTOR, corner_table[sweep.corner], int(sweep.name[-1]))
                     for sweep in varactor_sweeps]
    (folder / "runs").mkdir(parents=True, exist_ok=True)
    place = Path(tempfile.mkdtemp(prefix="fit-", dir=folder / "runs"))
    first = run_all(bias_jobs + varactor_jobs, place, workers)

    ac_jobs = []
    for (sweep, device, corner, index), job in zip(plans, bias_jobs):
        try:
            inputs = devices.input_voltages(device, device.sizes[index], job, first[job.name])
        except ValueError as error:
            raise SweepError(f"{error}; see {place}") from None
        ac_jobs.append(devices.transistor_job(device, corner, index, inputs))
    second = run_all(ac_jobs, place, workers)

    for (sweep, device, corner, index), job in zip(plans, ac_jobs):
        try:
            points = devices.transistor_points(device, device.sizes[index], second[job.name])
        except ValueError as error:
            raise SweepError(f"{error}; see {place}") from None
        table = columns.setdefault(sweep.name, {name: [] for name in sweep.columns})
        for name, key in zip(sweep.columns, ["size", "current", "voltage", *(q for q, _ in sweep.quantities)]):
            table[name].extend(points[key])
    for sweep, job in zip(varactor_sweeps, varactor_jobs):
        try:
            points = devices.varactor_points(devices.VARACTOR, sweep.vtune, first[job.name])
        except ValueError as error:
            raise SweepError(f"{error}; see {place}") from None
        columns[sweep.name] = {name: list(points[name]) for name in sweep.columns}

    for sweep in sweeps:
        if sweep.kind == "spiral":
            table = {name: [] for name in sweep.columns}
            for diameter, width, turns, model in spiral.grid(sweep.device):
                for name, value in (("diameter", diameter), ("width", width), ("turns", turns)):
                    table[name].append(value)
                for name, _ in sweep.quantities:
                    table[name].append(getattr(model, name))
            columns[sweep.name] = table

    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    for sweep in sweeps:
        write(folder / f"{sweep.name}.csv", sweep, columns[sweep.name])
    shutil.rmtree(place)
    return (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


# FILES

def write(path, sweep, table):
    """The sweep file, written under a temporary name and renamed, so that a reader never sees part of it."""
    path.parent.mkdir(parents=True, exist_ok=True)
    count = len(table[sweep.columns[0]])
    handle, staged = tempfile.mkstemp(prefix=f".{path.name}.", dir=path.parent)
    try:
        with os.fdopen(handle, "w", newline="") as stream:
            stream.write(HEADER.format(name=sweep.name) + "\n")
            writer = csv.writer(stream, lineterminator="\n")
            writer.writerow(sweep.columns)
            for row in range(count):
                writer.writerow([repr(float(table[name][row])) for name in sweep.columns])
        os.replace(staged, path)
    except BaseException:
        Path(staged).unlink(missing_ok=True)
        raise


def read(path, sweep):
    """The columns of a sweep file, refused when missing, short or garbled."""
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"no sweep file {path}; run the sweep {sweep.name} first")
    lines = path.read_text(errors="replace").splitlines()
    if not lines or lines[0] != HEADER.format(name=sweep.name):
        raise SweepError(f"{path}: the first line does not name the sweep {sweep.name}")
    rows = list(csv.reader(lines[1:]))
    if not rows or rows[0] != sweep.columns:
        raise SweepError(f"{path}: the columns are not {', '.join(sweep.columns)}")
    table = {name: [] for name in sweep.columns}
    for number, row in enumerate(rows[1:], start=3):
        try:
            if len(row) != len(sweep.columns):
                raise ValueError
            values = [float(word) for word in row]
            if not all(math.isfinite(value) for value in values):
                raise ValueError
        except ValueError:
            raise SweepError(f"{path} line {number} is unparsed: {','.join(row)!r}") from None
        for name, value in zip(sweep.columns, values):
            table[name].append(value)
    if len(rows) - 1 != sweep.points:
        raise SweepError(f"{path} holds {len(rows) - 1} points, where the sweep {sweep.name} makes {sweep.points}")
    return {name: np.asarray(values) for name, values in table.items()}
