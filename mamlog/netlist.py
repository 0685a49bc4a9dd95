import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

from mamlog import files
from mamlog.design import DesignError, unit_of

# Terminals of each kit subcircuit in the order the kit's LVS deck reads them, and its instance
# parameters as (SPICE name, record field) pairs.
MODELS = {
    "npn13G2": (("c", "b", "e", "bn"), (("Nx", "emitters"),)),
    "cap_cmim": (("plus", "minus"), (("w", "width"), ("l", "length"))),
    "rppd": (("a", "b", "bn"), (("w", "width"), ("l", "length"))),
    "inductor2": (("la", "lb", "sub"), (("w", "width"), ("s", "spacing"), ("d", "diameter"), ("nr_r", "turns"))),
    "inductor3": (("la", "lc", "lb", "sub"), (("w", "width"), ("s", "spacing"), ("d", "diameter"), ("nr_r", "turns"))),
    "sg13_lv_nmos": (("d", "g", "s", "b"), (("w", "width"), ("l", "length"), ("ng", "fingers"))),
    "sg13_hv_nmos": (("d", "g", "s", "b"), (("w", "width"), ("l", "length"), ("ng", "fingers"))),
}

# MOS subcircuits of the kit whose rfmode parameter selects the RF model card
RF_CARDS = ("sg13_lv_nmos", "sg13_hv_nmos")

GENERATOR = "mamlog.netlist"
PROJECT = "mamlog"  # [project] name in the pyproject.toml that marks the project root


@dataclass(frozen=True)
class Device:
    name: str
    nodes: tuple[str, ...]
    model: str  # a kit subcircuit or one of our own cells
    parameters: tuple[tuple[str, str], ...] = ()

    def line(self):
        words = [self.name, *self.nodes, self.model]
        words += [f"{key}={value}" for key, value in self.parameters]
        return " ".join(words)


@dataclass(frozen=True)
class Cell:
    name: str
    ports: tuple[str, ...]
    devices: tuple[Device, ...]

    def instance(self, name, nodes):
        if len(nodes.split()) != len(self.ports):
            raise ValueError(f"{name}: {self.name} has {len(self.ports)} ports, got nodes {nodes!r}")
        return Device(name, tuple(nodes.split()), self.name)


def value(record, field):
    number = getattr(record, field)
    if unit_of(record, field) == "um":
        return micrometres(number)
    return str(number)


def micrometres(number):
    # Twelve significant digits rather than the six of plain :g, so a size on the 0.005 um grid
    # stays exact at 1000 um and above. Rounding to 1e-6 um first keeps the float noise of a
    # computed size out of the last digits.
    return f"{round(number, 6):.12g}e-6"


def instances(name, record, nodes):
    """A device on the kit's RF card as its drawn instances, each with its own name, never as ``m``.

    The RF card adds its gate resistance and fringe capacitance once per instance, so it is true
    only of the device as drawn. ``pre_layout=1`` (the card's default) is written because an
    extracted netlist sets it to 0.
    """
    terminals, _ = MODELS[record.model]
    if record.model not in RF_CARDS:
        raise ValueError(f"{name}: {record.model} has no RF model card in the kit")
    nodes = tuple(nodes.split())
    if len(nodes) != len(terminals):
        raise ValueError(f"{name}: {record.model} has {len(terminals)} terminals, got {len(nodes)}")
    values = (("w", micrometres(record.instance_width)), ("l", value(record, "length")),
              ("ng", str(record.instance_fingers)), ("rfmode", "1"), ("pre_layout", "1"))
    return tuple(Device(f"{name}_{index}", nodes, record.model, values) for index in range(1, record.instances + 1))


def device(name, record, nodes):
    """One kit device, written as one instance."""
    terminals, parameters = MODELS[record.model]
    nodes = tuple(nodes.split())
    if len(nodes) != len(terminals):
        raise ValueError(f"{name}: {record.model} has {len(terminals)} terminals, got {len(nodes)}")
    return Device(name, nodes, record.model, tuple((key, value(record, field)) for key, field in parameters))


# CELLS

def lmv_gm(cell):
    return Cell("lmv_gm", ("rf", "com", "vbb", "vss"), (
        device("XQ1", cell.q1, "com rf emit vss"),
        device("XCex", cell.c_ex, "rf emit"),
        device("XLs", cell.ls, "emit vss vss"),
        device("XRb", cell.r_base, "vbb rf vss"),
    ))


def lmv_core(cell, gm):
    return Cell("lmv_core", ("rf", "ifa", "ifb", "vtune", "vbb", "vlo", "vvar", "vdd", "vss"), (
        gm.instance("Xgm", "rf com vbb vss"),
        *instances("XM2", cell.switch, "ifa gp com vss"),
        *instances("XM3", cell.switch, "ifb gn com vss"),
        *instances("XM4", cell.cross, "tkp tkn ifa vss"),
        *instances("XM5", cell.cross, "tkn tkp ifb vss"),
        device("XLt", cell.tank, "tkp vdd tkn vss"),
        *([device("XCf", cell.c_fixed, "tkp tkn")] if cell.c_fixed is not None else []),
        *instances("XCvp", cell.varactor, "vtune vp vtune vss"),
        *instances("XCvn", cell.varactor, "vtune vn vtune vss"),
        device("XCtp", cell.c_tune, "tkp vp"),
        device("XCtn", cell.c_tune, "tkn vn"),
        device("XRtp", cell.r_tune, "vvar vp vss"),
        device("XRtn", cell.r_tune, "vvar vn vss"),
        device("XClp", cell.c_lo, "tkp gp"),
        device("XCln", cell.c_lo, "tkn gn"),
        device("XRlp", cell.r_lo, "vlo gp vss"),
        device("XRln", cell.r_lo, "vlo gn vss"),
        device("XRl", cell.r_load, "ifa ifb vss"),
        device("XCif", cell.c_if, "ifa ifb"),
    ))


def cells(design):
    """Every cell of the design, keyed by name, subcells first."""
    gm = lmv_gm(design.lmv_gm)
    return {"lmv_gm": gm, "lmv_core": lmv_core(design.lmv_core, gm)}


# TEXT

def project_root(path):
    """The nearest folder above ``path`` whose pyproject.toml names this project, or None.

    A pyproject.toml that cannot be read is refused rather than passed over, because it may be
    this project's own and the header would then name the design differently.
    """
    for folder in Path(os.path.abspath(path)).parents:
        marker = folder / "pyproject.toml"
        if not marker.exists():
            continue
        try:
            project = tomllib.loads(marker.read_text(encoding="utf-8")).get("project")
        except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
            raise DesignError(str(marker), f"cannot be read to find the project root ({error})") from error
        if isinstance(project, dict) and project.get("name") == PROJECT:
            return folder
    return None


def source_name(path):
    """How the header names a design: relative to the project root, or absolute outside a project.

    The name is the same however the path was typed or wherever the run started, so a rebuild
    from another folder gives the same file.
    """
    absolute = Path(os.path.abspath(path))
    root = project_root(absolute)
    if root is None:
        return absolute.as_posix()
    return absolute.relative_to(root).as_posix()


def cell_text(design, name, source="designs/lmv.toml"):
    drawn = cells(design)
    if name not in drawn:
        raise ValueError(f"no cell {name!r}; the design has {', '.join(drawn)}")
    cell = drawn[name]
    lines = [f"* Generated by {GENERATOR} from {source}; do not edit."]
    lines.append(" ".join([".subckt", cell.name, *cell.ports]))
    lines += [part.line() for part in cell.devices]
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def texts(design, source="designs/lmv.toml"):
    """The SPICE text of each cell as bytes, keyed by file name."""
    return {f"{name}.spice": cell_text(design, name, source).encode("utf-8") for name in cells(design)}


def write(design, folder, source="designs/lmv.toml"):
    """One SPICE file for each cell; a cell's file leaves out the subcells it instantiates."""
    folder = Path(folder)
    return files.write({folder / name: text for name, text in texts(design, source).items()})
