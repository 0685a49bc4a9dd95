import re
from collections import Counter
from dataclasses import dataclass
from decimal import Decimal
from fractions import Fraction
from pathlib import Path

import klayout.db as db
import klayout.tl as tl

from mamlog.kit import pcell_library

LIBRARY = "SG13_dev"

# PCell of each kit MOS subcircuit, without and with the RF card (rfmode=1)
KINDS = {
    "sg13_lv_nmos": ("nmos", "rfnmos"),
    "sg13_hv_nmos": ("nmosHV", "rfnmosHV"),
}
PCELLS = [pcell for pcells in KINDS.values() for pcell in pcells]
RF = ("rfnmos", "rfnmosHV")
THICK = ("nmosHV", "rfnmosHV")
MOS_PARAMETERS = ("w", "l", "ng", "m", "rfmode", "pre_layout")

# kit subcircuits that hold no MOS channel and are passed over
PASSED = ("npn13G2", "cap_cmim", "rppd", "inductor2", "inductor3")

# the kit's LVS takes the fill datatypes as Activ and GatPoly too
ACTIV = ((1, 0), (1, 22))
GATPOLY = ((5, 0), (5, 22))
PSD = ((14, 0),)
THICK_OXIDE = ((44, 0),)

CONTEXT_CELL = b"$$$CONTEXT_INFO$$$"
HEADER, ENDLIB, BGNSTR, STRNAME, ENDSTR = 0x00, 0x04, 0x05, 0x06, 0x07  # GDS record types


class CheckError(Exception):
    """An input that can't be read, so the cell can't be checked."""


@dataclass(frozen=True, order=True)
class Mos:
    kind: str  # PCell name
    fingers: int
    width: Fraction  # one finger, um
    length: Fraction  # um

    def __str__(self):
        fingers = "1 finger" if self.fingers == 1 else f"{self.fingers} fingers"
        return f"{self.kind} of {fingers} of {um(self.width)} um at L = {um(self.length)} um"


def um(value):
    return f"{float(value):.10g}"


# NUMBERS

SCALES = {"t": Fraction(10**12), "g": Fraction(10**9), "meg": Fraction(10**6), "k": Fraction(10**3),
          "m": Fraction(1, 10**3), "u": Fraction(1, 10**6), "n": Fraction(1, 10**9), "p": Fraction(1, 10**12),
          "f": Fraction(1, 10**15)}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?", re.IGNORECASE)


def number(text):
    """A SPICE number with an optional scale suffix as an exact fraction, or None."""
    found = NUMBER.fullmatch(str(text).strip())
    if not found:
        return None
    value = Fraction(Decimal(found[1]))
    return value * SCALES[found[2].lower()] if found[2] else value


# NETLIST

@dataclass
class Subckt:
    name: str
    ports: tuple
    lines: list  # (place, words) of each instance line


def read_subckt(name, folder):
    path = Path(folder) / f"{name}.spice"
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise CheckError(f"no netlist {path}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"cannot read {path}: {error}") from None

    found, ended = None, False
    for line_number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        where = f"{path}:{line_number}"
        keyword = words[0].lower()
        if keyword == ".subckt" and found is None and len(words) >= 2 and not any("=" in word for word in words):
            if words[1] != name:
                raise CheckError(f"{where}: subckt {words[1]} in the file of {name}")
            found = Subckt(name, tuple(words[2:]), [])
        elif keyword == ".ends" and found is not None and not ended and words[1:] in ([], [name]):
            ended = True
        elif keyword.startswith("x") and found is not None and not ended:
            found.lines.append((where, words))
        else:
            raise CheckError(f"{where}: unparsed line: {line.strip()}")
    if found is None or not ended:
        raise CheckError(f"{path}: no complete .subckt {name} ... .ends")
    return found


def split_instance(where, words):
    """Nodes, subcircuit and parameters of one X line."""
    names = [word for word in words if "=" not in word]
    parameters = words[len(names):]
    if len(names) < 3 or any("=" not in word for word in parameters):
        raise CheckError(f"{where}: unparsed line: {' '.join(words)}")
    values = {}
    for word in parameters:
        key, _, value = word.partition("=")
        key = key.lower()
        if not re.fullmatch(r"[a-z_]\w*", key) or not value or key in values:
            raise CheckError(f"{where}: unparsed parameter {word}")
        values[key] = value
    return names[1:-1], names[-1], values


def mos_device(where, model, nodes, values, faults):
    if len(nodes) != 4:
        raise CheckError(f"{where}: {model} has 4 terminals, got {len(nodes)}")
    unknown = sorted(set(values) - set(MOS_PARAMETERS))
    if unknown:
        raise CheckError(f"{where}: unknown parameter {', '.join(unknown)} of {model}")
    missing = [key for key in ("w", "l", "ng") if key not in values]
    if missing:
        raise CheckError(f"{where}: {model} without {', '.join(missing)}")
    width, length = number(values["w"]), number(values["l"])
    if width is None or length is None or width <= 0 or length <= 0 or not re.fullmatch(r"[1-9]\d*", values["ng"]):
        raise CheckError(f"{where}: unparsed w, l or ng: w={values['w']} l={values['l']} ng={values['ng']}")
    rfmode = values.get("rfmode", "0")
    if rfmode not in ("0", "1"):
        raise CheckError(f"{where}: rfmode={rfmode}, not 0 or 1")
    multiplier(where, values, faults)
    fingers = int(values["ng"])
    return Mos(KINDS[model][int(rfmode)], fingers, width * 10**6 / fingers, length * 10**6)


def multiplier(where, values, faults):
    if "m" in values and number(values["m"]) != 1:
        faults.append(f"{where}: m={values['m']}, while every device must be drawn and netlisted as its own instance")


def netlist_devices(name, folder, faults, parents=(), read=None):
    """The MOS devices of a subckt and of every subckt below it, as a multiset."""
    read = {} if read is None else read
    if name not in read:
        read[name] = read_subckt(name, folder)
    found, seen = Counter(), set()
    for where, words in read[name].lines:
        if words[0].lower() in seen:
            raise CheckError(f"{where}: instance {words[0]} given twice")
        seen.add(words[0].lower())
        nodes, model, values = split_instance(where, words)
        if model in KINDS:
            found[mos_device(where, model, nodes, values, faults)] += 1
        elif model in PASSED:
            continue
        elif model in parents + (name,):
            raise CheckError(f"{where}: {model} instantiates itself")
        else:
            if not (Path(folder) / f"{model}.spice").exists():
                raise CheckError(f"{where}: unknown subckt {model} (no {model}.spice in {folder})")
            below = netlist_devices(model, folder, faults, parents + (name,), read)
            if len(nodes) != len(read[model].ports):
                raise CheckError(f"{where}: {model} has {len(read[model].ports)} ports, got {len(nodes)}")
            if set(values) - {"m"}:
                raise CheckError(f"{where}: unknown parameter {', '.join(sorted(set(values) - {'m'}))} of {model}")
            multiplier(where, values, faults)
            found.update(below)
    return found


# GDS

def without_context(data):
    """The stream without KLayout's context cell, so that every PCell variant reads back as the
    plain cell stored in the file. Refuses a stream that is not GDS."""
    position, size, kind = 0, len(data), None
    begin, context = None, None
    while position < size:
        length = data[position] << 8 | data[position + 1] if size - position >= 4 else 0
        if length < 4 or length % 2 or position + length > size:
            if kind == ENDLIB and not data[position:].strip(b"\0"):
                break  # zero padding after ENDLIB
            raise CheckError(f"not a GDS stream (a record of {length} bytes at byte {position})")
        if position == 0 and data[2] != HEADER:
            raise CheckError("not a GDS stream (no HEADER record at the start)")
        kind = data[position + 2]
        if kind == BGNSTR:
            begin = position
        elif kind == STRNAME and data[position + 4:position + length].rstrip(b"\0") == CONTEXT_CELL:
            if context is not None:
                raise CheckError("not a GDS stream of KLayout's (two context cells)")
            context = [begin, None]
        elif kind == ENDSTR and context is not None and context[1] is None:
            context[1] = position + length
        position += length
    if kind != ENDLIB:
        raise CheckError("not a GDS stream (no ENDLIB record at the end)")
    if context is None:
        return data
    if None in context:
        raise CheckError("not a GDS stream (the context cell is not a whole structure)")
    return data[:context[0]] + data[context[1]:]


def read_layout(data, path):
    layout = db.Layout()
    try:
        layout.read_bytes(data, db.LoadLayoutOptions())
    except RuntimeError as error:
        raise CheckError(f"cannot read {path}: {' '.join(str(error).split())}") from None
    return layout


def read_gds(path):
    """The file's own geometry, and the same file read with its PCell context.

    With SG13_dev registered, KLayout rebuilds every PCell variant from its parameters when it
    reads the context, and the shapes stored in the file are dropped. The geometry is therefore
    read a second time from the stream without its context cell.
    """
    try:
        data = Path(path).read_bytes()
    except FileNotFoundError:
        raise CheckError(f"no layout {path}") from None
    except OSError as error:
        raise CheckError(f"cannot read {path}: {error.strerror or error}") from None
    try:
        stripped = without_context(data)
    except CheckError as error:
        raise CheckError(f"{path}: {error}") from None
    geometry = read_layout(stripped, path)

    pcell_library()
    # The rf PCells print a warning on stdout for every box they free twice, which would mix
    # with the check's own lines, so KLayout's log is held back while they are rebuilt.
    verbosity = tl.Logger.verbosity
    tl.Logger.set_verbosity(-1)
    try:
        context = read_layout(data, path)
    finally:
        tl.Logger.set_verbosity(verbosity)
    return geometry, context


# LAYOUT

def region(layout, cell, layers):
    found = db.Region()
    for layer, datatype in layers:
        index = layout.find_layer(layer, datatype)
        if index is not None:
            found += db.Region(cell.begin_shapes_rec(index))
    return found.merged()


def side_strips(box):
    """The one-unit strips just outside the left, right, bottom and top sides of a box."""
    return [db.Box(box.left - 1, box.bottom, box.left, box.top), db.Box(box.right, box.bottom, box.right + 1, box.top),
            db.Box(box.left, box.bottom - 1, box.right, box.bottom), db.Box(box.left, box.top, box.right, box.top + 1)]


def channel_size(box, activ, poly, diffusion):
    """Width and length in database units of a gate over active that has source and drain on two
    opposite sides and gate poly past the active on the other two, or None."""
    kinds = []
    for strip in side_strips(box):
        strip = db.Region(strip)
        if (strip - diffusion).is_empty():
            kinds.append("sd")
        elif (strip - poly).is_empty() and (strip & activ).is_empty():
            kinds.append("gate")
        else:
            kinds.append(None)
    if kinds == ["sd", "sd", "gate", "gate"]:
        return box.height(), box.width()
    if kinds == ["gate", "gate", "sd", "sd"]:
        return box.width(), box.height()
    return None


def own_ring(activ, psd, channels):
    """Whether the cell holds a closed p+ active ring around all of its channels."""
    for polygon in activ.each():
        ring = db.Region(polygon)
        inside = ring.holes()
        if not inside.is_empty() and (channels - inside).is_empty() and (ring - psd).is_empty():
            return True
    return False


@dataclass
class Drawn:
    kind: str
    channels: db.Region  # in the cell's own coordinates
    device: Mos | None  # None when the cell is refused


def measure(layout, twin, cell, kind, faults):
    """The MOS that a PCell variant draws, from its own shapes, checked against its kind and its
    PCell parameters."""
    dbu = Fraction(Decimal(repr(layout.dbu)))
    activ, poly = region(layout, cell, ACTIV), region(layout, cell, GATPOLY)
    channels = (activ & poly).merged()
    drawn = Drawn(kind, channels, None)
    where = f"{cell.name} ({kind})"
    if channels.is_empty():
        faults.append(f"{where}: no gate poly over active")
        return drawn

    sizes, diffusion = set(), activ - poly
    for polygon in channels.each():
        size = channel_size(polygon.bbox(), activ, poly, diffusion) if polygon.is_box() else None
        if size is None:
            centre = polygon.bbox().center().to_dtype(layout.dbu)
            faults.append(f"{where}: the channel at ({um(centre.x)}, {um(centre.y)}) um is not a plain gate "
                          "(a rectangle with source and drain on two opposite sides)")
            return drawn
        sizes.add(size)
    if len(sizes) != 1:
        widths = ", ".join(f"{um(width * dbu)} x {um(length * dbu)}" for width, length in sorted(sizes))
        faults.append(f"{where}: fingers of unequal size ({widths} um)")
        return drawn
    width, length = sizes.pop()
    device = Mos(kind, channels.count(), width * dbu, length * dbu)

    ring = own_ring(activ, region(layout, cell, PSD), channels)
    if ring != (kind in RF):
        faults.append(f"{where}: " + ("no substrate ring of its own, which the rf PCells draw" if kind in RF
                                      else "a substrate ring of its own, which only the rf PCells draw"))
        return drawn

    parameters = twin.pcell_parameters_by_name()
    expected = {
        "ng": (number(parameters.get("ng")), device.fingers),
        "w": (number(parameters.get("w")), device.width * device.fingers / 10**6),
        "l": (number(parameters.get("l")), device.length / 10**6),
        "m": (number(parameters.get("m", 1)), 1),
    }
    if kind in RF:
        expected["rfmode"] = (number(parameters.get("rfmode")), 1)
    wrong = [f"{key}={parameters.get(key)}" for key, (given, drawn_value) in expected.items() if given != drawn_value]
    if wrong:
        faults.append(f"{where}: PCell parameters {' '.join(wrong)} disagree with the drawn {device}")
        return drawn
    drawn.device = device
    return drawn


def recognised(geometry, context, cell):
    """The kit MOS PCell that a cell of the file is a variant of, or None."""
    twin = context.cell(cell.name)
    if twin is None or not twin.is_pcell_variant():
        return None, twin
    if twin.library() is None or twin.library().name() != LIBRARY or twin.pcell_name() not in PCELLS:
        return None, twin
    return twin.pcell_name(), twin


def layout_devices(name, path, faults):
    """The MOS PCell instances of a cell and of everything below it, as a multiset."""
    geometry, context = read_gds(path)
    top = geometry.cell(name)
    if top is None:
        raise CheckError(f"no cell {name} in {path}")
    dbu = geometry.dbu

    drawn = {}
    for index in top.called_cells():
        cell = geometry.cell(index)
        kind, twin = recognised(geometry, context, cell)
        if kind is not None:
            drawn[index] = measure(geometry, twin, cell, kind, faults)
        elif twin is not None and twin.is_proxy() and twin.basic_name() in PCELLS:
            faults.append(f"{cell.name}: a {twin.basic_name()} that did not resolve to a PCell of {LIBRARY}")

    thick = region(geometry, top, THICK_OXIDE)
    found, placed, area = Counter(), db.Region(), 0
    instances = db.RecursiveInstanceIterator(geometry, top)
    instances.targets = list(drawn)
    while not instances.at_end():
        transform = instances.trans() * instances.inst_trans()
        device = drawn[instances.inst_cell().cell_index()]
        channels = device.channels.transformed(transform)
        placed += channels
        area += channels.area()
        origin = transform.disp.to_dtype(dbu)
        where = f"{instances.inst_cell().name} ({device.kind}) at ({um(origin.x)}, {um(origin.y)}) um"
        counted = device.device
        if transform.is_mag() or not transform.is_ortho():
            faults.append(f"{where}: placed at magnification {transform.mag:g} and {transform.angle:g} degrees")
            counted = None
        if device.kind in THICK and not (channels - thick).is_empty():
            faults.append(f"{where}: a channel outside ThickGateOx")
        elif device.kind not in THICK and not (channels & thick).is_empty():
            faults.append(f"{where}: a channel under ThickGateOx")
        if counted is not None:
            found[counted] += 1
        instances.next()

    placed.merge()
    if placed.area() != area:
        faults.append("channels of MOS instances overlap")
    stray = (region(geometry, top, ACTIV) & region(geometry, top, GATPOLY)) - placed
    if not stray.is_empty():
        first = min(polygon.bbox().center() for polygon in stray.each()).to_dtype(dbu)
        count = "1 channel" if stray.count() == 1 else f"{stray.count()} channels"
        faults.append(f"{count} of gate poly over active outside every kit MOS PCell, "
                      f"the first at ({um(first.x)}, {um(first.y)}) um")
    return found


# COMPARISON

def differences(netlist, layout):
    devices = sorted(set(netlist) | set(layout))
    faults = [f"{netlist[device] - layout[device]} {device} in the netlist and not in the layout "
              f"(netlist {netlist[device]}, layout {layout[device]})" for device in devices if netlist[device] > layout[device]]
    faults += [f"{layout[device] - netlist[device]} {device} in the layout and not in the netlist "
               f"(layout {layout[device]}, netlist {netlist[device]})" for device in devices if layout[device] > netlist[device]]
    return faults


def check(name, gds, cells):
    """Every fault of a cell's MOS PCell instances against its netlist; an empty list is a pass.
    Raises CheckError when an input can't be read."""
    faults = []
    netlist = netlist_devices(name, cells, faults)
    layout = layout_devices(name, Path(gds) / f"{name}.gds", faults)
    return faults + differences(netlist, layout)
