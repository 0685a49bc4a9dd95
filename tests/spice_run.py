import os
import re
import resource
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from mamlog.fit.runs import RunError, ngspice, wrdata

KIT = "ihp-sg13g2"
CASES = Path(__file__).resolve().parent / "cases"
DECK = "deck.spice"

NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class SpiceRunError(RuntimeError):
    pass


@dataclass
class Run:
    returncode: int
    log: str
    cpu_seconds: float


# KIT

def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def spice_init(kit=KIT):
    path = pdk_root() / kit / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.is_file():
        raise SpiceRunError(f"kit {kit} not found: no {path}")
    return path


# RUN FOLDER

def prepare(folder, deck, files=None, kit=KIT):
    """Write the deck and its include files into folder, with the kit's .spiceinit beside them."""
    init = spice_init(kit)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(init, folder / ".spiceinit")
    for name, text in (files or {}).items():
        (folder / name).write_text(text)
    (folder / DECK).write_text(deck)
    return folder / DECK


def run(folder, deck=DECK, kit=KIT):
    """Run ngspice in batch mode on one thread, keeping its output as ngspice.log."""
    # the fits' own lookup, so the tests and the fits run the same ngspice
    try:
        executable = ngspice()
    except RunError as error:
        raise SpiceRunError(str(error)) from None
    folder = Path(folder)
    if not (folder / ".spiceinit").is_file():
        raise SpiceRunError(f"no .spiceinit in {folder}")
    environment = dict(os.environ, PDK_ROOT=str(pdk_root()), PDK=kit, OMP_NUM_THREADS="1")

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    finished = subprocess.run(
        [executable, "-b", deck],
        cwd=folder,
        env=environment,
        stdout=subprocess.PIPE,
        stderr=subprocess.STDOUT,
        text=True,
        errors="replace",
    )
    after = resource.getrusage(resource.RUSAGE_CHILDREN)

    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    (folder / "ngspice.log").write_text(finished.stdout)
    return Run(finished.returncode, finished.stdout, cpu)


# OUTPUT

def number(text):
    """A SPICE number such as 1e-9, 5p or 10meg."""
    word = text.strip().lower()
    match = NUMBER.match(word)
    if match is None:
        raise SpiceRunError(f"not a number: {text!r}")
    rest = word[match.end():]
    scale = 1.0
    for suffix in sorted(SUFFIX, key=len, reverse=True):
        if rest.startswith(suffix):
            scale = SUFFIX[suffix]
            rest = rest[len(suffix):]
            break
    if rest and not rest.isalpha():
        raise SpiceRunError(f"not a number: {text!r}")
    return float(match.group()) * scale


def values(log, names):
    """The 'name = value' lines that ngspice's print wrote, one for each name."""
    found = {}
    for name in names:
        lines = [line for line in log.splitlines() if re.match(rf"\s*{re.escape(name)}\s*=", line)]
        if not lines:
            raise SpiceRunError(f"no line '{name} = ...' in the ngspice output")
        if len(lines) > 1:
            raise SpiceRunError(f"{len(lines)} lines '{name} = ...' in the ngspice output")
        text = lines[0].split("=", 1)[1].strip()
        try:
            found[name] = float(text)
        except ValueError:
            raise SpiceRunError(f"unparsed value of {name}: {lines[0].strip()!r}") from None
    return found


def table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    try:
        return wrdata(path)
    except ValueError as error:
        raise SpiceRunError(str(error)) from None


# SPIRALS

def spiral_at_rf(folder, instance, model_text):
    """Inductance and resistance between la and lb at 2.44 GHz of one spiral instance line, whose
    other nodes are grounded, with models/spiral.spice given as model_text."""
    deck = "\n".join([
        "spiral of models/spiral.spice at 2.44 GHz",
        ".include spiral.spice",
        instance,
        "Itest lb la dc 0 ac 1",
        ".control",
        "set num_threads=1",
        "ac lin 1 2.44e9 2.44e9",
        "let inductance = imag(v(la,lb))/(2*pi*real(frequency))",
        "let resistance = real(v(la,lb))",
        "print inductance resistance",
        ".endc",
        ".end",
    ]) + "\n"
    prepare(folder, deck, {"spiral.spice": model_text})
    result = run(folder)
    if result.returncode != 0:
        raise SpiceRunError(f"ngspice exited {result.returncode}:\n{result.log}")
    found = values(result.log, ["inductance", "resistance"])
    return found["inductance"], found["resistance"]
