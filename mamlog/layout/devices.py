import math
from dataclasses import dataclass

import klayout.db as db

from mamlog.design import DesignError
from mamlog.layout.draw import LAYERS, Canvas, box, snap

PSD_ENCLOSURE = 0.1


def micron(value):
    return f"{snap(value):g}u"


@dataclass
class Terminals:
    """Terminal shapes of a drawn device, by terminal name, each on its metal."""

    boxes: dict

    def __getitem__(self, name):
        return self.boxes[name]


# SUBSTRATE RING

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
    return Terminals({"c": collector, "b": base, "e": emitter, "ring": outer})


# RF MOS UNITS

# rfmosfet_base_code.py with one contact row: the Metal1 gate ring starts 0.13 um beside the
# active and 0.235 um above and below it, and each side is 0.3 um wide.
GATE_RING_SIDE = 0.3
GUARD_RING_SIDE = 0.32
ROW_METAL1 = 0.28  # height of a source or drain row's Metal1

RING_GAP = 0.7  # between the guard rings of stacked instances, so that their ThickGateOx overlaps
AXIS_GAP = 1.5  # from the axis to an instance's outline
SPINE_GAP = 0.3  # from an instance's outline to its outer spine
SPINE_WIDTH = 1.0
GATE_PAD = 0.23  # Metal2 over a gate ring side, tall enough for one row of Via2 with end caps
LANDING = 0.4  # Metal2 under the strap's Via2 on each row that reaches the axis


@dataclass
class Unit:
    """One RF PCell and its own routes, drawn left of the axis (x <= 0) from y = 0 to y = pitch.
    Units stack into a column, and the right column is their mirror image. Distances are from
    the axis."""

    cell: object
    pitch: float
    width: float  # to the outer edge of the outer spine
    gate: tuple  # inner and outer edge of the Metal3 gate spine, or of the Metal2 gate plate
    outer: tuple  # of the outer spine


def rf_cell(canvas, record):
    return canvas.pcell(record.pcell, w=micron(record.instance_width), l=micron(record.length),
                        ng=str(record.instance_fingers), rfmode=1, Met2Cont="Yes", gat_ring="Yes", guard_ring="Yes")


def rf_unit(layout, name, record, where, inward, outward, gate, inner):
    """One instance of an RF MOS with its rows, gate and guard ring brought out of its rings.

    Rows of kind ``inward`` ("source", "drain" or "both") run to the axis side and those of kind
    ``outward`` to the outer spine. ``gate`` is "spine" (a Metal3 spine over the channel, fed from
    the top and bottom sides of the gate ring) or "plate" (Metal2 from the outer side of the gate
    ring over the outer spine, taken up to Metal4). ``inner`` is "strap" (the inward rows cross the
    axis and a Metal3 strap joins them) or "drain" (a Metal2 spine beside the axis with its stack to
    Metal5). The guard ring is joined on Metal1 to the unit's top and bottom edges and to the axis.
    """
    canvas = Canvas(layout, name)
    cell = rf_cell(canvas, record)
    outline = cell.dbbox()
    found = sorted(canvas.local(cell, LAYERS["Activ"]), key=lambda shape: shape.area())
    if len(found) != 2:
        raise RuntimeError(f"{record.pcell}: expected the channel's active and the guard ring, found {len(found)} Activ shapes")
    shift = db.DVector(snap(-AXIS_GAP - outline.right), snap(RING_GAP / 2 - found[1].bottom))
    canvas.place(cell, shift.x, shift.y)
    active, guard = (shape.moved(shift) for shape in found)
    pitch = snap(guard.height() + RING_GAP)
    rows = sorted((shape.moved(shift) for shape in canvas.local(cell, LAYERS["Metal2"])), key=lambda shape: shape.bottom)
    rings = [shape.moved(shift) for shape in canvas.local(cell, LAYERS["Metal1"])]
    rings = sorted((shape for shape in rings if active.inside(shape) and shape != active), key=lambda shape: shape.area())
    if len(rows) != record.instance_fingers + 1 or not rings:
        raise RuntimeError(f"{record.pcell}: found {len(rows)} source and drain rows and {len(rings)} gate rings "
                           f"for {record.instance_fingers} fingers")
    gate_ring = rings[0]
    outer = snap(AXIS_GAP + outline.width() + SPINE_GAP)
    width = outer + SPINE_WIDTH

    # ROWS THAT THE PCELL LEAVES WITHOUT CONTACT OR VIA
    contacts = [shape.moved(shift) for shape in canvas.local(cell, LAYERS["Cont"])]
    vias = [shape.moved(shift) for shape in canvas.local(cell, LAYERS["Via1"])]
    # Metal1 that a row may add above and below, 0.18 um (M1.b) off the next row and the gate ring
    room = min(0.07, (rows[1].bottom - rows[0].bottom - ROW_METAL1 - 0.18) / 2)
    for row in rows:
        _finish_row(canvas, row, active, room, contacts, vias, where, record.pcell)

    # ROWS OUT OF THE RINGS
    inner_end = 0.0 if inner == "strap" else -(AXIS_GAP + 0.3) / 2
    for index, row in enumerate(rows):
        kind = "source" if index % 2 == 0 else "drain"
        if inward in (kind, "both"):
            canvas.rect("Metal2", box(row.left, row.bottom, inner_end, row.top))
            if inner == "strap":
                landing = canvas.rect("Metal2", box(-AXIS_GAP, row.center().y - LANDING / 2, 0.0, row.center().y + LANDING / 2))
                canvas.cuts("Metal2", "Metal3", landing)
        elif outward == kind:
            canvas.rect("Metal2", box(-outer - SPINE_WIDTH / 2, row.bottom, row.right, row.top))

    # INNER SIDE
    if inner == "strap":
        canvas.rect("Metal3", box(-AXIS_GAP, 0.0, 0.0, pitch))
    else:
        spine = box(-AXIS_GAP, 0.0, -0.3, pitch)
        canvas.via("Metal2", "Metal5", box(spine.left, 0.1, spine.right, pitch - 0.1))
        for metal in ("Metal2", "Metal3", "Metal4", "Metal5"):
            canvas.rect(metal, spine)

    # GATE
    if gate == "spine":
        canvas.rect("Metal2", box(-width, 0.0, -outer, pitch))
        spine_width = min(2.0, max(0.5, math.floor(active.width() / 0.01) * 0.01))
        left = snap(active.center().x - spine_width / 2)
        spine = canvas.rect("Metal3", box(left, 0.0, left + spine_width, pitch))
        for side in (box(gate_ring.left, gate_ring.bottom, gate_ring.right, gate_ring.bottom + GATE_RING_SIDE),
                     box(gate_ring.left, gate_ring.top - GATE_RING_SIDE, gate_ring.right, gate_ring.top)):
            canvas.cuts("Metal1", "Metal2", side)
            middle = side.center().y
            pad = canvas.rect("Metal2", box(side.left, middle - GATE_PAD / 2, side.right, middle + GATE_PAD / 2))
            canvas.cuts("Metal2", "Metal3", box(spine.left, pad.bottom, spine.right, pad.top))
        gate_edges = (-spine.right, -spine.left)
    else:
        side = box(gate_ring.left, gate_ring.bottom, gate_ring.left + GATE_RING_SIDE, gate_ring.top)
        canvas.cuts("Metal1", "Metal2", side)
        # the plate stops 0.05 um inside the ring side, 0.23 um off the rows
        plate = canvas.rect("Metal2", box(-width, 0.0, side.right - 0.05, pitch))
        canvas.via("Metal2", "Metal4", box(-width, 0.1, -outer, pitch - 0.1))
        for metal in ("Metal3", "Metal4"):
            canvas.rect(metal, box(-width, 0.0, -outer, pitch))
        gate_edges = (-plate.right, width)

    # GUARD RING TO THE UNIT'S EDGES AND THE AXIS
    canvas.rect("Metal1", box(guard.left, guard.top - GUARD_RING_SIDE, 0.0, pitch))
    canvas.rect("Metal1", box(guard.left, 0.0, 0.0, guard.bottom + GUARD_RING_SIDE))
    canvas.rect("Metal1", box(guard.right - GUARD_RING_SIDE, 0.0, 0.0, pitch))
    return Unit(canvas.cell, pitch, width, gate_edges, (outer, width))


def _finish_row(canvas, row, active, room, contacts, vias, where, pcell):
    """Cont, Via1 and Metal1 that a narrow row lacks. The PCell draws a row's contacts from a
    finger of 0.36 um and its vias from 0.39 um, and its Metal1 reaches M1.d (0.09 um2) from
    0.425 um."""
    centre = row.center()
    finger = active.width()
    contacted = any(shape.overlaps(row.enlarged(0.0, 0.05)) for shape in contacts)
    via = any(shape.overlaps(row) for shape in vias)
    metal1 = row.width()
    height = ROW_METAL1
    if metal1 * height < 0.09 + 1e-9:
        height = math.ceil(0.09 / metal1 / 0.01 - 1e-9) * 0.01
    if not via:
        height = max(height, 0.29)
    reasons = []
    if not contacted and finger < 0.3 - 1e-9:
        reasons.append("no contact fits its active (Cnt.c) under 0.3 um")
    if not via and metal1 < 0.21 - 1e-9:
        reasons.append("no Via1 fits its Metal1 row under 0.31 um")
    if height > ROW_METAL1 + 2 * room + 1e-9:
        reasons.append(f"its Metal1 rows can't reach M1.d (0.09 um2) in the {round(room * 2 + 0.18, 3):g} um between rows")
    if reasons:
        raise DesignError(f"{where}.width", f"finger width {finger:g} um is too narrow for the {pcell} PCell: " + ", and ".join(reasons))
    if height > ROW_METAL1:
        canvas.rect("Metal1", box(row.left, centre.y - height / 2, row.right, centre.y + height / 2))
    if not contacted:
        left = snap(centre.x - 0.08)
        canvas.rect("Cont", box(left, centre.y - 0.08, left + 0.16, centre.y + 0.08))
    if not via:
        left = snap(centre.x - 0.095)
        canvas.rect("Via1", box(left, centre.y - 0.095, left + 0.19, centre.y + 0.095))
        canvas.rect("Metal2", box(left - 0.005, centre.y - 0.145, left + 0.195, centre.y + 0.145))


def columns(canvas, unit, count, y):
    """count units stacked up from y on each side of the axis, the right column mirrored.
    Returns the top of the columns."""
    for index in range(count):
        bottom = snap(y + index * unit.pitch)
        for transform in (db.DCplxTrans(1, 0, False, 0.0, bottom), db.DCplxTrans(1, 180, True, 0.0, bottom)):
            canvas.cell.insert(db.DCellInstArray(unit.cell.cell_index(), transform))
    return snap(y + count * unit.pitch)


# PASSIVES

def cmim(canvas, record, x, y):
    """cap_cmim with its top plate (TopMetal1, the first terminal) and bottom plate (Metal5)."""
    cell = canvas.pcell("cmim", w=micron(record.width), l=micron(record.length))
    placed = canvas.place(cell, x, y)
    top = placed.shapes((126, 0))[0]
    bottom = placed.shapes((67, 0))[0]
    return Terminals({"top": top, "bottom": bottom})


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
    return Terminals({"a": heads[0], "b": heads[1]})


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
    return Terminals(boxes)
