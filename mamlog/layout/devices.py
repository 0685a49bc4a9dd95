from dataclasses import dataclass

from mamlog.layout.draw import box, snap

PSD_ENCLOSURE = 0.1


def micron(value):
    return f"{snap(value):g}u"


@dataclass
class Terminals:
    """Terminal shapes of a drawn device, by terminal name, each on its metal."""

    boxes: dict
    outline: object

    def __getitem__(self, name):
        return self.boxes[name]


# SUBSTRATE TIES

def tie(canvas, area, margin=0.15):
    """A p+ substrate tie over the area, contacted to Metal1 along its length."""
    canvas.rect("Activ", area)
    canvas.rect("pSD", area.enlarged(PSD_ENCLOSURE, PSD_ENCLOSURE))
    canvas.rect("Metal1", area)
    inner = area.enlarged(-(margin - 0.07), -(margin - 0.07))
    canvas.cuts("Activ", "Metal1", inner)
    return area


def ring(canvas, inner, width):
    """A closed substrate ring around the inner box; returns its outer box."""
    outer = inner.enlarged(width, width)
    sides = [
        box(outer.left, outer.bottom, outer.right, inner.bottom),
        box(outer.left, inner.top, outer.right, outer.top),
        box(outer.left, inner.bottom, inner.left, inner.top),
        box(inner.right, inner.bottom, outer.right, inner.top),
    ]
    for side in sides:
        canvas.rect("Activ", side)
        canvas.rect("Metal1", side)
    pselect = outer.enlarged(PSD_ENCLOSURE, PSD_ENCLOSURE)
    for side in [
        box(pselect.left, pselect.bottom, pselect.right, inner.bottom - PSD_ENCLOSURE),
        box(pselect.left, inner.top + PSD_ENCLOSURE, pselect.right, pselect.top),
        box(pselect.left, inner.bottom - PSD_ENCLOSURE, inner.left - PSD_ENCLOSURE, inner.top + PSD_ENCLOSURE),
        box(inner.right + PSD_ENCLOSURE, inner.bottom - PSD_ENCLOSURE, pselect.right, inner.top + PSD_ENCLOSURE),
    ]:
        canvas.rect("pSD", side)
    # cuts kept 0.15 um off each side's ends so that arrays of abutting sides keep their space
    for side in sides:
        canvas.cuts("Activ", "Metal1", side.enlarged(-0.08, -0.08))
    return outer


# MOS WITH ROUTED FINGERS

def mos_cell(canvas, pcell_name, record):
    return canvas.pcell(pcell_name, w=micron(record.width), l=micron(record.length), ng=str(record.fingers))


def fingers(canvas, pcell_name, record, x, y, mirror=False):
    """Place a multi-finger MOS PCell. Returns the instance, its active area, and its source and
    drain strips and gate fingers from left to right. A mirrored device is flipped about x = X."""
    placed = canvas.place(mos_cell(canvas, pcell_name, record), x, y, 180 if mirror else 0, mirror)
    active = placed.shapes((1, 0))
    area = box(min(shape.left for shape in active), min(shape.bottom for shape in active),
               max(shape.right for shape in active), max(shape.top for shape in active))
    strips = sorted((shape for shape in placed.shapes((8, 0)) if shape.height() >= 0.8 * area.height()),
                    key=lambda shape: shape.left)
    gates = sorted(placed.shapes((5, 0)), key=lambda shape: shape.left)
    if len(strips) != record.fingers + 1 or len(gates) != record.fingers:
        raise RuntimeError(f"{pcell_name}: found {len(strips)} strips and {len(gates)} gates for {record.fingers} fingers")
    return placed, area, strips, gates


def mos(canvas, pcell_name, record, x, y, mirror=False):
    """A multi-finger MOS with sources joined on Metal2 below, drains on Metal2 above and
    gates on a poly bar above the drains."""
    placed, area, strips, gates = fingers(canvas, pcell_name, record, x, y, mirror)
    bottom, top = area.bottom, area.top

    sources, drains = strips[0::2], strips[1::2]
    for strip in sources:
        centre = strip.center().x
        canvas.rect("Metal1", box(strip.left, bottom - 0.85, strip.right, strip.bottom + 0.1))
        canvas.via("Metal1", "Metal2", box(centre - 0.155, bottom - 0.85, centre + 0.155, bottom - 0.4))
    for strip in drains:
        centre = strip.center().x
        canvas.rect("Metal1", box(strip.left, strip.top - 0.1, strip.right, top + 0.85))
        canvas.via("Metal1", "Metal2", box(centre - 0.155, top + 0.4, centre + 0.155, top + 0.85))
    source_bar = canvas.rect("Metal2", box(sources[0].center().x - 0.155, bottom - 0.85,
                                          sources[-1].center().x + 0.155, bottom - 0.4))
    drain_bar = canvas.rect("Metal2", box(drains[0].center().x - 0.155, top + 0.4,
                                         drains[-1].center().x + 0.155, top + 0.85))

    for gate in gates:
        canvas.rect("GatPoly", box(gate.left, gate.top - 0.05, gate.right, top + 1.35))
    # one short finger gets a bar wide enough for its contact
    middle = (gates[0].left + gates[-1].right) / 2
    gate_bar = box(min(gates[0].left, middle - 0.25), top + 1.15, max(gates[-1].right, middle + 0.25), top + 1.55)
    canvas.contact("GatPoly", gate_bar)
    outline = placed.bbox() + source_bar + drain_bar + gate_bar
    return Terminals({"d": drain_bar, "g": gate_bar, "s": source_bar}, outline)


# BIPOLAR

def npn(canvas, record, x, y, clearance=1.6, ring_width=0.8):
    """npn13G2 with collector and base brought to Metal3 boxes and the emitter to Metal4,
    inside a closed substrate ring."""
    cell = canvas.pcell("npn13G2", Nx=record.emitters)
    placed = canvas.place(cell, x, y)
    metal1 = sorted(placed.pins("Metal1"), key=lambda shape: shape.bottom)
    metal2 = placed.pins("Metal2")
    if len(metal1) != 2 or len(metal2) != 1:
        raise RuntimeError("npn13G2: expected collector and base on Metal1 and the emitter on Metal2")
    base_strip, collector_strip = metal1
    emitter_strip = metal2[0]

    collector = canvas.via("Metal1", "Metal3", box(collector_strip.left + 0.1, collector_strip.bottom,
                                                   collector_strip.right - 0.1, collector_strip.top))
    # base box held 0.24 um off the emitter's Metal2 (M2.e, M3.e)
    base = canvas.via("Metal1", "Metal3", box(base_strip.left + 0.1, base_strip.bottom,
                                              base_strip.right - 0.1, min(base_strip.top, emitter_strip.bottom - 0.24)))
    emitter = canvas.via("Metal2", "Metal4", box(emitter_strip.left + 0.2, emitter_strip.bottom,
                                                 emitter_strip.right - 0.2, emitter_strip.top))
    outer = ring(canvas, placed.bbox().enlarged(clearance, clearance), ring_width)
    return Terminals({"c": collector, "b": base, "e": emitter, "ring": outer}, outer)


# PASSIVES

def cmim(canvas, record, x, y):
    """cap_cmim with its top plate (TopMetal1, the first terminal) and bottom plate (Metal5)."""
    cell = canvas.pcell("cmim", w=micron(record.width), l=micron(record.length))
    placed = canvas.place(cell, x, y)
    top = placed.shapes((126, 0))[0]
    bottom = placed.shapes((67, 0))[0]
    return Terminals({"top": top, "bottom": bottom}, placed.bbox())


def rppd(canvas, record, x, y, rotation=0):
    """rppd with its two Metal1 heads; 'a' is the head at the PCell's origin side. The body
    starts at (x, y), and each head reaches 0.43 um beyond it."""
    cell = canvas.pcell("rppd", w=micron(record.width), l=micron(record.length))
    placed = canvas.place(cell, x, y, rotation)
    heads = placed.pins("Metal1")
    if len(heads) != 2:
        raise RuntimeError("rppd: expected two Metal1 heads")
    if rotation in (0, 180):
        heads.sort(key=lambda shape: shape.bottom)
    else:
        heads.sort(key=lambda shape: shape.left)
    return Terminals({"a": heads[0], "b": heads[1]}, placed.bbox())


def varactor(canvas, record, x, y, mirror=False, stack_width=1.5):
    """An nmosHV varactor with its gate contacted at both ends of every finger and each
    source and drain strip brought up to Metal2 over the channel, ready for a strap. The two
    gate bars meet in a Metal1 to Metal4 stack at the outer end (left, or right when mirrored)."""
    placed, area, strips, gates = fingers(canvas, "nmosHV", record, x, y, mirror)
    left, bottom, right, top = area.left, area.bottom, area.right, area.top

    # STRIPS TO METAL2
    # The vias keep 0.3 um off the channel's ends, or less on a narrow finger, down to one row of
    # cuts with their end enclosure (0.23 um) at the kit's least finger of 0.3 um.
    inset = min(0.3, (top - bottom - 0.24) / 2)
    for strip in strips:
        centre = strip.center().x
        canvas.via("Metal1", "Metal2", box(centre - 0.155, bottom + inset, centre + 0.155, top - inset))
        if (top - bottom - 2 * inset) * 0.31 < 0.095:  # M1.d, 0.09 um2 of Metal1
            canvas.rect("Metal1", box(centre - 0.2, bottom, centre + 0.2, top))

    # GATE BARS AT BOTH ENDS
    for gate in gates:
        canvas.rect("GatPoly", box(gate.left, bottom - 1.35, gate.right, gate.bottom + 0.05))
        canvas.rect("GatPoly", box(gate.left, gate.top - 0.05, gate.right, top + 1.35))
    bars = [box(gates[0].left, bottom - 1.55, gates[-1].right, bottom - 1.15),
            box(gates[0].left, top + 1.15, gates[-1].right, top + 1.55)]
    for bar in bars:
        canvas.contact("GatPoly", bar)

    # GATE STACK AT THE OUTER END
    if mirror:
        stack = box(right + 0.6, bottom - 1.55, right + 0.6 + stack_width, top + 1.55)
        for bar in bars:
            canvas.rect("Metal1", box(bar.right - 0.1, bar.bottom, stack.left + 0.1, bar.top))
    else:
        stack = box(left - 0.6 - stack_width, bottom - 1.55, left - 0.6, top + 1.55)
        for bar in bars:
            canvas.rect("Metal1", box(stack.right - 0.1, bar.bottom, bar.left + 0.1, bar.top))
    canvas.via("Metal1", "Metal4", stack)
    channel = box(strips[0].center().x - 0.155, bottom + inset, strips[-1].center().x + 0.155, top - inset)
    return Terminals({"g": stack, "sd": channel, "active": area}, placed.bbox() + stack + bars[0] + bars[1])


def spiral_cell(canvas, pcell_name, record):
    return canvas.pcell(pcell_name, w=micron(record.width), s=micron(record.spacing),
                        d=micron(record.diameter), nr_r=record.turns)


def spiral(canvas, pcell_name, record, x, y):
    """inductor2 or inductor3; its leads end on the bottom edge of the IND area."""
    placed = canvas.place(spiral_cell(canvas, pcell_name, record), x, y)
    leads = sorted(placed.pins("TopMetal1") + placed.pins("TopMetal2"), key=lambda shape: shape.left)
    names = ["la", "lb"] if pcell_name == "inductor2" else ["la", "lc", "lb"]
    if len(leads) != len(names):
        raise RuntimeError(f"{pcell_name}: expected {len(names)} leads, found {len(leads)}")
    boxes = dict(zip(names, leads))
    area = placed.shapes((27, 0))[0]
    return Terminals(boxes, area)
