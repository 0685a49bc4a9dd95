import math
import os
import queue
import shutil
import subprocess
import tempfile
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from spicelib.simulators.ngspice_simulator import NGspiceSimulator

from mamlog.kit import kit_root

LIMITS = Path("signoff/lmv.limits.toml")
TAG = "ROW"  # every data line that a sweep deck echoes starts with it


class RunError(RuntimeError):
    pass


class KitNgspice(NGspiceSimulator):
    # spicelib passes -D ngbehavior=kiltpsa by default; the kit's decks are plain ngspice
    _compatibility_mode = None


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    supply: float  # V
    celsius: float
    passives: str  # typ, wcs or bcs, for res, cap and hbt alike

    def libraries(self):
        return [
            f".lib cornerMOSlv.lib mos_{self.process}",
            f".lib cornerMOShv.lib mos_{self.process}",
            f".lib cornerHBT.lib hbt_{self.passives}",
            f".lib cornerRES.lib res_{self.passives}",
            f".lib cornerCAP.lib cap_{self.passives}",
        ]


@dataclass(frozen=True)
class Job:
    name: str
    deck: str
    rows: int  # the count of ROW lines that a complete run echoes
    files: tuple = ()  # the wrdata files that a complete run writes, read in place of rows


# CORNERS

def corners(path=LIMITS):
    """The corners of the locked limits, by name."""
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text(encoding="utf-8"))
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise RunError(f"cannot read the corners in {path}: {error}") from None
    found = {}
    for entry in table.get("corner", []):
        try:
            passives = {entry.get(kind, "typ") for kind in ("res", "cap", "hbt")}
            if len(passives) != 1:
                raise RunError(f"{path}: corner {entry['name']} mixes res, cap and hbt corners")
            found[entry["name"]] = Corner(
                entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]), passives.pop()
            )
        except KeyError as error:
            raise RunError(f"{path}: a corner has no {error.args[0]}") from None
    if not found:
        raise RunError(f"{path} holds no corner")
    return found


# NGSPICE

def ngspice():
    """The absolute path of the ngspice that PATH gives."""
    found = shutil.which("ngspice")
    if found is None:
        raise RunError("ngspice is not on PATH")
    return os.path.abspath(found)


def version(executable):
    """The version line of ngspice -v, such as 'ngspice-45 : Circuit level simulation program'."""
    try:
        finished = subprocess.run([executable, "-v"], stdin=subprocess.DEVNULL, capture_output=True, text=True,
                                  errors="replace")
    except OSError as error:
        raise RunError(f"cannot run {executable} -v: {error}") from None
    lines = [line.strip("* \t") for line in finished.stdout.splitlines()]
    found = [line for line in lines if line.startswith("ngspice-")]
    if finished.returncode != 0 or not found:
        raise RunError(f"{executable} -v exited {finished.returncode} without a version line")
    return found[0]


# RUNS

def run_all(jobs, folder, workers=1):
    """Run each job's deck in the ngspice of PATH, one thread each, in a fresh folder per worker; rows by job name."""
    init = kit_root() / "libs.tech" / "ngspice" / ".spiceinit"
    if not init.is_file():
        raise RunError(f"the kit has no {init}")
    if workers < 1:
        raise RunError(f"{workers} workers")
    if not jobs:
        return {}

    # spicelib picks /usr/local/bin/ngspice ahead of PATH, so the executable is set at each call
    KitNgspice.spice_exe = [ngspice()]

    # each call gets run folders of its own, so two fits at once never write over each other's decks
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    own = Path(tempfile.mkdtemp(prefix="run-", dir=folder))
    free = queue.Queue()
    for worker in range(workers):
        place = own / f"worker{worker}"
        place.mkdir()
        shutil.copyfile(init, place / ".spiceinit")
        free.put(place)

    def one(job):
        place = free.get()
        try:
            return run_one(job, place)
        finally:
            free.put(place)

    # spicelib runs ngspice with this process's environment, so it is set once for every worker
    saved = {name: os.environ.get(name) for name in ("PDK", "OMP_NUM_THREADS")}
    os.environ.update(PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    try:
        with ThreadPoolExecutor(max_workers=workers) as pool:
            results = list(pool.map(one, jobs))
    finally:
        for name, value in saved.items():
            if value is None:
                os.environ.pop(name, None)
            else:
                os.environ[name] = value
    return {job.name: rows for job, rows in zip(jobs, results)}


def run_one(job, place):
    executable = KitNgspice.spice_exe[0]
    deck = place / f"{job.name}.spice"
    log = deck.with_suffix(".log")
    deck.write_text(job.deck)
    log.unlink(missing_ok=True)
    # spicelib's own exe_log file would land in the working folder of the process, where two runs
    # of the same job would share it, so the console goes to a file beside the deck instead.
    with open(deck.with_suffix(".exe.log"), "w") as console:
        returncode = KitNgspice.run(deck.name, cwd=place, stdout=console, stderr=subprocess.STDOUT)
    if returncode != 0:
        raise RunError(f"{executable} exited {returncode} on {job.name}; see {log}")
    rows = rows_of(log, job, executable)
    if not job.files:
        return rows
    return [table(place / name, job, log, executable) for name in job.files]


def rows_of(log, job, executable):
    """The ROW lines of a finished run as lists of floats, all of them or none."""
    if not log.is_file():
        raise RunError(f"{executable} wrote no log for {job.name}; see {log.parent}")
    text = log.read_text(errors="replace")
    # the kit's HBT may warn of NaN in its temperature limit on a first guess and then converge,
    # so that warning passes, and every value is checked to be finite instead
    for marker in ("error", "timestep too small"):
        for line in text.splitlines():
            if marker.lower() in line.lower() and not line.startswith(TAG):
                raise RunError(f"{job.name}: {executable} reported '{line.strip()}'; see {log}")
    rows = []
    for line in text.splitlines():
        if not line.startswith(TAG + " "):
            continue
        try:
            row = [float(word) for word in line.split()[1:]]
            if not row or not all(math.isfinite(value) for value in row):
                raise ValueError
        except ValueError:
            raise RunError(f"{job.name}: unparsed line '{line.strip()}' from {executable}; see {log}") from None
        rows.append(row)
    if len(rows) != job.rows:
        raise RunError(f"{job.name}: {executable} gave {len(rows)} data lines, expected {job.rows}; see {log}")
    return rows


def table(path, job, log, executable):
    """Columns of a wrdata file of a job, by name, with two rows at least."""
    try:
        return wrdata(path, least=2)
    except ValueError as error:
        raise RunError(f"{job.name}: {error} ({executable}); see {log}") from None


def wrdata(path, least=1):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name.

    A missing file, fewer than least rows, a short row or a value that is not a finite number
    raises ValueError.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"ngspice wrote no {path.name}")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < least + 1:
        raise ValueError(f"{path.name} holds no data, or fewer than {least} rows")
    names = lines[0].split()
    columns = [[] for _ in names]
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(names):
            raise ValueError(f"{path.name} line {number}: {len(words)} columns, expected {len(names)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            values = [math.nan]
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"{path.name} line {number} is unparsed: {line.strip()!r}")
        for column, value in zip(columns, values):
            column.append(value)
    return dict(zip(names, columns))
