import math

import klayout.db as db

from mamlog.layout import devices
from mamlog.layout.draw import Canvas, box, snap


PLATE = 0.6  # Metal5 bottom plate beyond the MIM


def leads_of(canvas, cell):
    return sorted(canvas.local(cell, (126, 2)) + canvas.local(cell, (134, 2)), key=lambda shape: shape.left)


# LMV_GM

def lmv_gm(layout, cell):
    """Q1 in its ring with C_ex left of it and the base bias resistor left of C_ex, both
    growing up from the base row, and Ls above all of them. In lmv_core the cell is flipped,
    so everything that grows here grows away from the quad."""
    canvas = Canvas(layout, "lmv_gm")
    q1 = devices.npn(canvas, cell.q1, 0.0, 0.0)
    ring, emitter, base, collector = q1["ring"], q1["e"], q1["b"], q1["c"]
    centre = emitter.center().x
    stack = ring.top + 1.5
    base_y = base.center().y
    column = ring.left - 3.0

    # C_EX, BOTTOM ON THE BASE ROW, LEFT OF THE LS LEAD THAT COMES DOWN ON THE EMITTER COLUMN
    ls_cell = devices.spiral_cell(canvas, "inductor2", cell.ls)
    ls_lead = leads_of(canvas, ls_cell)[0]
    ls_x = centre - ls_lead.center().x
    width, length = cell.c_ex.width, cell.c_ex.length
    c_ex_right = min(ring.left - 6.0, ls_x + ls_lead.left - 2.0 - PLATE)
    c_ex = devices.cmim(canvas, cell.c_ex, c_ex_right - width, base_y - 3.0)
    top, bottom = c_ex["top"], c_ex["bottom"]

    # BASE TO THE TOP PLATE
    canvas.rect("Metal3", box(column - 0.5, base.bottom, base.left + 0.5, base.top))
    canvas.rect("Metal3", box(column - 1.5, base_y - 0.5, ring.left, base_y + 0.5))
    canvas.via("Metal3", "TopMetal1", box(column - 1.5, base_y - 1.5, column + 1.5, base_y + 1.5))
    canvas.rect("TopMetal1", box(top.right - 1.64, base_y - 1.5, column + 1.5, base_y + 1.5))

    # BASE BIAS RESISTOR, LEFT OF C_EX
    r_base = cell.r_base
    r_base_x = bottom.left - 1.5 - r_base.width
    r_base_y = base_y + 1.0
    r_base_top = r_base_y + r_base.length + 0.43
    ls_left = ls_x + ls_cell.dbbox().left
    ls_y = max(ring.top + 8.0, bottom.top + 2.0)
    if r_base_top + 2.0 > ls_y:
        r_base_x = min(r_base_x, ls_left - 2.0 - r_base.width)
    placed = devices.rppd(canvas, r_base, r_base_x, r_base_y)
    lower, upper = placed["a"], placed["b"]
    canvas.rect("Metal1", box(lower.left, base_y - 0.5, lower.right, lower.top))
    canvas.via("Metal1", "Metal3", box(lower.left, base_y - 0.5, lower.right, base_y + 0.5))
    canvas.rect("Metal3", box(lower.left, base_y - 0.5, column, base_y + 0.5))

    # LS ABOVE, LEAD A ON THE EMITTER COLUMN
    ls = devices.spiral(canvas, "inductor2", cell.ls, ls_x, ls_y)
    la, lb = ls["la"], ls["lb"]
    canvas.vwire("Metal4", centre, emitter.bottom, stack + 3.0, 2.0)
    canvas.via("Metal4", "TopMetal1", box(la.left, stack, la.right, stack + 3.0))
    canvas.rect("TopMetal1", box(la.left, stack + 2.5, la.right, la.top))

    # LS RETURN TO THE RING
    canvas.rect("Metal1", box(min(lb.left, ring.right - 0.8), ring.top - 0.8, lb.right, stack + 3.0))
    canvas.via("Metal1", "TopMetal1", box(lb.left, stack, lb.right, stack + 3.0))
    canvas.rect("TopMetal1", box(lb.left, stack + 2.5, lb.right, lb.top))

    # BOTTOM PLATE TO THE EMITTER, WITH A SPUR WHERE C_EX ENDS BELOW THE ROW
    canvas.rect("Metal5", box(bottom.right - 1.0, stack, la.left + 1.0, stack + 3.0))
    if bottom.top < stack + 3.0:
        canvas.rect("Metal5", box(bottom.right - 1.0, bottom.top - 1.0, bottom.right, stack + 3.0))

    # COLLECTOR OUT TO THE RIGHT
    canvas.rect("Metal3", box(collector.right - 0.5, collector.bottom, ring.right + 3.0, collector.top))

    # PORTS
    ports = {
        "rf": ("Metal3", box(column - 0.5, base_y - 0.5, column + 0.5, base_y + 0.5)),
        "com": ("Metal3", box(ring.right + 2.0, collector.bottom, ring.right + 3.0, collector.top)),
        "vbb": ("Metal1", box(upper.left, upper.bottom, upper.right, upper.top + 1.0)),
        "vss": ("Metal1", box(ring.left + 2.0, ring.bottom, ring.left + 3.0, ring.bottom + 0.8)),
    }
    canvas.rect("Metal1", ports["vbb"][1])
    for net, (metal, area) in ports.items():
        canvas.label(net, metal, area.center().x, area.center().y)
    return canvas.cell, ports


# LMV_CORE

SWITCH_Y = 10.0
BUS_HEIGHT = 6.0  # tank node buses on TopMetal1
VLO_BUS = (-7.6, -5.4)  # switch gate bias on TopMetal2, where r_lo is short enough
IF_LOW_Y = (11.5, 12.5)  # IF runs below the right-hand c_tune
DRAIN_COLUMN = 12.0  # least inner edge of the Metal5 columns from the cross drains to the buses
DRAIN_WIDTH = 6.0


def stack_half(resistor):
    """Half width of the via stack from a resistor head up to its TopMetal2 bus."""
    return max(2.0, resistor.width / 2 + 0.2)


def bands(bottom, top, most=25.0, gap=2.0):
    """Equal bands from bottom to top, none taller than most, so that a wide plate needs no slits
    (Slt.c: 30 um)."""
    count = math.ceil((top - bottom + gap) / (most + gap) - 1e-9)
    height = (top - bottom - (count - 1) * gap) / count
    return [(bottom + index * (height + gap), bottom + index * (height + gap) + height) for index in range(count)]


def extent(layout, cell, transform, area):
    """Box of every shape of a cell (and its subcells), placed by transform, inside area."""
    found = db.DBox()
    clip = db.Region(area.to_itype(layout.dbu))
    for index in layout.layer_indexes():
        region = db.Region(cell.begin_shapes_rec(index))
        if region.is_empty():
            continue
        region.transform(transform.to_itrans(layout.dbu))
        found += (region & clip).bbox().to_dtype(layout.dbu)
    return found


def lmv_core(layout, cell, gm, gm_ports):
    """The quad about x = 0, the varactor pair above it on the axis under the tank buses, and
    the tank above them. lmv_gm sits below, flipped so that its Ls points away from the quad.
    Each side holds its LO coupling capacitor beside the quad and its varactor coupling
    capacitor beside the varactor, both hanging from the bus, and the LO gate bias resistor
    outside everything below the quad."""
    canvas = Canvas(layout, "lmv_core")

    # LMV_GM, FLIPPED ABOUT THE X AXIS
    com_local = gm_ports["com"][1]
    flip = db.DCplxTrans(1, 0, True, -8.0 - com_local.right, 0.0)
    canvas.cell.insert(db.DCellInstArray(gm.cell_index(), flip))
    gm_box = {net: area.transformed(flip) for net, (metal, area) in gm_ports.items()}
    gm_outline = gm.dbbox().transformed(flip)
    ls = next(instance for instance in gm.each_inst() if layout.cell(instance.cell_index).name.startswith("inductor2"))
    ls_top = ls.dbbox().transformed(flip).top

    # RF UNITS
    # Each unit is one instance of its device with its own routes, so that the units of a column
    # abut and the right column is the mirror image of the left.
    switch = devices.rf_unit(layout, "lmv_core_switch", cell.switch, "lmv_core.switch", "source", "drain", "spine", "strap")
    cross = devices.rf_unit(layout, "lmv_core_cross", cell.cross, "lmv_core.cross", "drain", "source", "spine", "drain")
    varactor = devices.rf_unit(layout, "lmv_core_varactor", cell.varactor, "lmv_core.varactor", "both", None, "plate", "strap")
    if cell.c_fixed is None:
        drain_column = DRAIN_COLUMN
    else:
        drain_column = max(DRAIN_COLUMN, math.ceil((cell.c_fixed.width / 2 + 0.6 + PLATE) / 0.05) * 0.05)

    # QUAD, SWITCHING PAIR BELOW THE CROSS PAIR
    switch_top = devices.columns(canvas, switch, cell.switch.instances, SWITCH_Y)
    gate_wire = (switch_top + 0.5, switch_top + 1.5)  # switch gates out to r_lo and c_lo
    if_y = (gate_wire[1] + 0.95, gate_wire[1] + 1.95)  # IF runs to the IF load
    if_jog = (if_y[1] + 0.95, if_y[1] + 1.95)  # each IF node from the switch's outer spine to the cross's
    cross_y = if_jog[1] + 1.0
    cross_top = devices.columns(canvas, cross, cell.cross.instances, cross_y)
    route_a = (cross_top + 1.0, cross_top + 2.5)  # M4 gate to the tkn column, on Metal4
    route_b = (route_a[1] + 1.0, route_a[1] + 2.5)  # M5 gate to the tkp column, on Metal3
    quad_top = route_b[1]

    # FLOORPLAN ABOVE THE QUAD
    reach = max(switch.width, cross.width)  # outer edge of the quad's IF spines
    lo_inner = max(reach, drain_column + DRAIN_WIDTH + 1.0) + 2.0
    lo_y = cross_y + 1.0  # bottom of the LO coupling capacitors
    lo_top = lo_y + cell.c_lo.length + PLATE
    varactor_y = max(quad_top + 4.0, lo_top + 3.0)  # clear of the quad and of c_lo
    floor = max(if_y[1] + 1.5, gm_outline.top + 1.0)  # lowest point of c_tune and r_tune
    # vvar runs 11.7 um above the bus bottom and r_tune hangs 1.5 um below it
    r_tune_reach = cell.r_tune.length + 1.5 + 0.61 - (BUS_HEIGHT + 5.7)

    # COM, SWITCH SOURCES TO THE COLLECTOR
    com = gm_box["com"]
    canvas.rect("Metal3", box(com.left, com.bottom, devices.AXIS_GAP, com.top))
    canvas.rect("Metal3", box(-devices.AXIS_GAP, com.bottom, devices.AXIS_GAP, SWITCH_Y + 1.0))

    # GUARD RINGS JOINED ON METAL1 ALONG THE AXIS
    for bottom, top in ((switch_top, cross_y), (cross_top, varactor_y)):
        canvas.rect("Metal1", box(-devices.AXIS_GAP, bottom - 0.5, devices.AXIS_GAP, top + 0.5))

    # VARACTOR PAIR, BACK TO BACK ON ONE STRAP
    varactor_top = devices.columns(canvas, varactor, cell.varactor.instances, varactor_y)
    middle = snap((varactor_y + varactor_top) / 2)
    fixed_y = varactor_top + 3.5
    bus_bottom = max(
        varactor_top + 2.5 if cell.c_fixed is None else fixed_y + cell.c_fixed.length + 2.5,
        floor + PLATE + cell.c_tune.length + 1.0,
        floor + 1.0 + r_tune_reach,
    )
    bus = (bus_bottom, bus_bottom + BUS_HEIGHT)

    # COUPLING CAPACITORS AND BIAS RESISTORS OUTSIDE THE VARACTORS' GATE PLATES AND C_LO
    tune_inner = max(varactor.width + 1.5, lo_inner + cell.c_lo.width + PLATE + 1.5) + PLATE
    tune_outer = tune_inner + cell.c_tune.width
    r_tune_x = tune_outer + PLATE + 2.0 + cell.r_tune.width / 2

    # TANK
    tune_wire = (bus[1] + 1.5, bus[1] + 3.7)  # vtune and vvar on TopMetal2 between the buses and the tank
    vvar_wire = (tune_wire[1] + 2.0, tune_wire[1] + 4.2)
    tank_y = vvar_wire[1] + 4.5
    tank = devices.spiral(canvas, "inductor3", cell.tank, 0.0, tank_y)
    canvas.rect("TopMetal2", box(tank["lc"].left, tank["lc"].bottom - 1.0, tank["lc"].right, tank["lc"].top))

    for sign, lead in ((-1, tank["la"]), (1, tank["lb"])):
        # tank node bus, and the cross drains up to it on Metal5 from the spine beside the axis
        canvas.rect("TopMetal1", box(lead.left, bus[0], lead.right, lead.top))
        inner = min(abs(lead.right if sign < 0 else lead.left), drain_column)
        canvas.rect("TopMetal1", box(sign * tune_outer, bus[0], sign * inner, bus[1]))
        outer = drain_column + DRAIN_WIDTH
        for bottom, top in bands(cross_y, cross_top):
            canvas.rect("Metal5", box(sign * outer, bottom, sign * 0.3, top))
        canvas.rect("Metal5", box(sign * outer, cross_y, sign * drain_column, bus[1] - 2.0))
        canvas.via("Metal5", "TopMetal1", box(sign * outer, bus[0] + 0.5, sign * (drain_column + 2.5), bus[1] - 2.0))

    # FIXED CAPACITOR ON THE AXIS, TOP PLATE TO THE TKP COLUMN AND BOTTOM PLATE TO THE TKN COLUMN
    if cell.c_fixed is not None:
        fixed = devices.cmim(canvas, cell.c_fixed, -cell.c_fixed.width / 2, fixed_y)
        plate = fixed["top"]
        canvas.rect("TopMetal1", box(-drain_column - 1.0, plate.bottom, plate.left + 0.5, plate.top))
        canvas.via("Metal5", "TopMetal1", box(-drain_column - 5.5, plate.bottom, -drain_column - 0.5, plate.top))
        bottom_plate = fixed["bottom"]
        canvas.rect("Metal5", box(bottom_plate.right - 0.5, bottom_plate.bottom, drain_column + 0.5, bottom_plate.top))

    # VTUNE, FED AT THE STRAP'S MIDPOINT
    # Metal4 rises over the upper half of the Metal3 strap and meets it only at the midpoint.
    canvas.via("Metal3", "Metal4", box(-1.0, middle - 1.0, 1.0, middle + 1.0))
    canvas.rect("Metal4", box(-1.0, middle - 1.0, 1.0, tune_wire[1]))
    canvas.via("Metal4", "TopMetal2", box(-1.1, tune_wire[0], 1.1, tune_wire[1]))
    canvas.rect("TopMetal2", box(-tune_outer, tune_wire[0], tune_outer, tune_wire[1]))

    # CROSS-COUPLED GATES, EACH TO THE OTHER SIDE'S DRAIN COLUMN
    inner_edge, outer_edge = cross.gate
    canvas.rect("Metal3", box(-outer_edge, cross_top - 0.5, -inner_edge, route_a[1]))
    canvas.via("Metal3", "Metal4", box(-outer_edge, route_a[0], -inner_edge, route_a[1]))
    canvas.rect("Metal4", box(-outer_edge, route_a[0], drain_column + 5.0, route_a[1]))
    canvas.via("Metal4", "Metal5", box(drain_column + 1.0, route_a[0], drain_column + 5.0, route_a[1]))
    canvas.rect("Metal3", box(inner_edge, cross_top - 0.5, outer_edge, route_b[1]))
    canvas.rect("Metal3", box(-drain_column - 5.0, route_b[0], outer_edge, route_b[1]))
    canvas.via("Metal3", "Metal5", box(-drain_column - 5.0, route_b[0], -drain_column - 1.0, route_b[1]))

    # IF NODES, SWITCH DRAINS TO CROSS SOURCES ON THE OUTER SPINES
    spines = {}
    for sign, net in ((-1, "ifa"), (1, "ifb")):
        lower, upper = switch.outer, cross.outer
        canvas.rect("Metal2", box(sign * lower[0], switch_top - 0.5, sign * lower[1], if_jog[1]))
        canvas.rect("Metal2", box(sign * upper[0], if_jog[0], sign * upper[1], cross_y + 0.5))
        canvas.rect("Metal2", box(sign * min(lower[0], upper[0]), if_jog[0], sign * max(lower[1], upper[1]), if_jog[1]))
        canvas.label(net, "Metal2", sign * (lower[0] + lower[1]) / 2, SWITCH_Y + 0.5)
        spines[net] = box(sign * lower[0], if_y[0], sign * lower[1], if_y[1])

    # SWITCH GATES OVER THE IF SPINES, DOWN TO METAL2 BEYOND THEM
    inner_edge, outer_edge = switch.gate
    hop = switch.width + 0.5  # Metal2 starts here, 0.5 um off the IF spine
    switch_gates = {}
    for sign in (-1, 1):
        canvas.rect("Metal3", box(sign * inner_edge, switch_top - 0.5, sign * outer_edge, gate_wire[1]))
        canvas.rect("Metal3", box(sign * inner_edge, gate_wire[0], sign * (hop + 1.0), gate_wire[1]))
        switch_gates[sign] = canvas.via("Metal2", "Metal3", box(sign * hop, gate_wire[0], sign * (hop + 1.0), gate_wire[1]))

    # LO GATE BIAS: R_LO BELOW THE SWITCH GATE WIRE, OUTSIDE THE QUAD AND LMV_GM
    r_lo = cell.r_lo
    half = stack_half(r_lo)
    lo_body_top = gate_wire[1] - 1.0
    head_bottom = lo_body_top - r_lo.length - 0.43
    if head_bottom - 0.4 >= VLO_BUS[1]:
        vlo_bus = VLO_BUS
    elif head_bottom - 2.6 - 2.2 >= ls_top + 3.5:  # clear of the Ls leads, which stand 1 um out
        vlo_bus = (head_bottom - 2.6 - 2.2, head_bottom - 2.6)
    else:
        vlo_bus = (gm_outline.bottom - 6.2, gm_outline.bottom - 4.0)
    below = extent(layout, gm, flip, box(gm_outline.left - 1.0, vlo_bus[0] - 1.0, gm_outline.right + 1.0, gm_outline.top + 1.0))
    r_lo_x = max(reach + 2.0, -below.left if not below.empty() else 0.0, below.right if not below.empty() else 0.0) + half + 2.0
    r_lo_x = math.ceil(r_lo_x / 0.05) * 0.05

    # EACH SIDE: LO COUPLING, VARACTOR COUPLING AND THEIR BIAS
    places = {"lo_inner": lo_inner, "tune_inner": tune_inner, "r_tune_x": r_tune_x, "bus": bus, "vvar": vvar_wire,
              "r_lo_x": r_lo_x, "lo_body_top": lo_body_top, "vlo_bus": vlo_bus, "half": half, "lo_y": lo_y}
    gate_run = (max(varactor_y, varactor_top - 2.0), varactor_top)  # varactor gates out to c_tune, on Metal4
    for sign in (-1, 1):
        varactor_gate = box(sign * varactor.gate[1], gate_run[0], sign * (varactor.outer[0] + 0.3), gate_run[1])
        _side(canvas, cell, sign, switch_gates[sign], varactor_gate, places)

    # IF LOAD, RIGHT OF WHERE THE IF RUNS DROP BESIDE C_LO
    jog = lo_inner + cell.c_lo.width + PLATE + 0.75
    load_x = max(r_lo_x + half + 3.0, gm_outline.right + 5.0, jog + 3.0)
    _if_load(canvas, cell, load_x, jog, if_y, spines)

    # BIAS BUSES
    r_tune_half = stack_half(cell.r_tune)
    canvas.rect("TopMetal2", box(-r_tune_x - r_tune_half, vvar_wire[0], r_tune_x + r_tune_half, vvar_wire[1]))
    canvas.rect("TopMetal2", box(-r_lo_x - half, vlo_bus[0], r_lo_x + half, vlo_bus[1]))

    # PORTS
    for net, metal in (("rf", "Metal3"), ("vbb", "Metal1")):
        area = gm_box[net]
        canvas.rect(metal, area)
        canvas.label(net, metal, area.center().x, area.center().y)
    canvas.label("vss", "Metal1", 0.0, SWITCH_Y + 0.2)
    canvas.label("vdd", "TopMetal2", 0.0, tank["lc"].bottom - 0.5)
    canvas.label("vtune", "TopMetal2", 0.0, sum(tune_wire) / 2)
    canvas.label("vvar", "TopMetal2", 0.0, sum(vvar_wire) / 2)
    canvas.label("vlo", "TopMetal2", 0.0, sum(vlo_bus) / 2)
    return canvas.cell


def _side(canvas, cell, sign, switch_gate, varactor_gate, places):
    """Coupling capacitors and bias resistors of one tank node, drawn for the left side
    (sign -1) or mirrored for the right."""
    bus = places["bus"]

    def mirrored(x1, y1, x2, y2):
        return box(sign * x1, y1, sign * x2, y2)

    # LO COUPLING
    c_lo = cell.c_lo
    lo_inner = places["lo_inner"]
    lo = devices.cmim(canvas, c_lo, -lo_inner - c_lo.width if sign < 0 else lo_inner, places["lo_y"])
    half = min(3.0, lo["top"].width() / 2)
    canvas.rect("TopMetal1", box(lo["top"].center().x - half, lo["top"].top - 1.0, lo["top"].center().x + half, bus[0] + 0.5))
    plate_column = (lo_inner + 0.5, lo_inner + min(3.5, c_lo.width + 0.1))
    canvas.via("Metal2", "Metal5", mirrored(plate_column[0], lo["bottom"].bottom, plate_column[1], lo["bottom"].bottom + 2.0))
    canvas.rect("Metal2", mirrored(plate_column[0], switch_gate.bottom, plate_column[1], lo["bottom"].bottom + 2.0))

    # SWITCH GATE WIRE OUT TO R_LO
    r_lo, r_lo_x, stack = cell.r_lo, places["r_lo_x"], places["half"]
    inner = switch_gate.right if sign < 0 else switch_gate.left
    canvas.rect("Metal2", box(sign * (r_lo_x + stack), switch_gate.bottom, inner, switch_gate.top))

    # R_LO, HANGING FROM THE GATE WIRE DOWN TO THE VLO BUS
    placed = devices.rppd(canvas, r_lo, sign * r_lo_x - r_lo.width / 2, places["lo_body_top"] - r_lo.length)
    upper, lower = placed["b"], placed["a"]
    canvas.rect("Metal1", box(upper.left, upper.bottom, upper.right, switch_gate.top))
    canvas.via("Metal1", "Metal2", box(upper.center().x - 0.5, switch_gate.top - 0.65, upper.center().x + 0.5, switch_gate.top))
    vlo_bus = places["vlo_bus"]
    # the via lands at the head, or below the IF runs and their jog, and TopMetal2 drops to the bus
    top = min(lower.top, IF_LOW_Y[0] - 0.5)
    landing = (top - 2.2, top) if top - 2.2 > vlo_bus[1] else vlo_bus
    canvas.rect("Metal1", box(lower.left, landing[0], lower.right, lower.top))
    canvas.via("Metal1", "TopMetal2", box(sign * r_lo_x - stack, landing[0], sign * r_lo_x + stack, landing[1]))
    canvas.rect("TopMetal2", box(sign * r_lo_x - stack, vlo_bus[0], sign * r_lo_x + stack, landing[1]))

    # VARACTOR COUPLING, HANGING FROM THE BUS
    c_tune = cell.c_tune
    tune_inner = places["tune_inner"]
    tune_y = bus[0] - 1.0 - c_tune.length
    tune = devices.cmim(canvas, c_tune, -tune_inner - c_tune.width if sign < 0 else tune_inner, tune_y)
    plate = tune["top"]
    canvas.rect("TopMetal1", box(plate.left, plate.top - 1.0, plate.right, bus[0] + 0.5))
    # Metal4 under the drain columns, up to Metal5 inside the bottom plate
    inner_plate = tune["bottom"].right if sign < 0 else tune["bottom"].left
    reach = min(3.0, tune["bottom"].width() / 2)
    gate_top = max(varactor_gate.top, tune["bottom"].bottom + 2.0)
    canvas.rect("Metal4", box(varactor_gate.left if sign < 0 else varactor_gate.right, varactor_gate.bottom,
                              inner_plate + sign * reach, varactor_gate.top))
    canvas.rect("Metal4", box(inner_plate + sign * 0.3, varactor_gate.bottom, inner_plate + sign * reach, gate_top))
    canvas.via("Metal4", "Metal5", box(inner_plate + sign * 0.3, max(varactor_gate.bottom, tune["bottom"].bottom + 0.3),
                                       inner_plate + sign * reach, gate_top))

    # VARACTOR GATE BIAS, HANGING FROM THE VVAR WIRE BESIDE C_TUNE
    bottom_plate = tune["bottom"]
    vvar = places["vvar"]
    r_tune = cell.r_tune
    r_tune_x = sign * places["r_tune_x"]
    r_tune_half = stack_half(r_tune)
    placed = devices.rppd(canvas, r_tune, r_tune_x - r_tune.width / 2, vvar[0] - 1.5 - r_tune.length)
    upper, lower = placed["b"], placed["a"]
    canvas.rect("Metal1", box(upper.left, upper.bottom, upper.right, vvar[1]))
    canvas.via("Metal1", "TopMetal2", box(r_tune_x - r_tune_half, vvar[0], r_tune_x + r_tune_half, vvar[1]))
    head = min(lower.bottom, bottom_plate.top - 3.0)
    canvas.rect("Metal1", box(lower.left, head, lower.right, lower.top))
    outer_plate = bottom_plate.left if sign < 0 else bottom_plate.right
    canvas.via("Metal1", "Metal5", box(outer_plate - sign * 0.5, head, lower.right if sign < 0 else lower.left, head + 2.0))
    if head + 2.0 < bottom_plate.bottom + 1.0:  # r_tune longer than c_tune: a Metal5 spur up to the plate
        canvas.rect("Metal5", box(outer_plate - sign * 1.0, head, outer_plate, bottom_plate.bottom + 1.0))


def _if_load(canvas, cell, left, jog, if_y, spines):
    """R_L and C_IF right of everything below the quad, R_L beside C_IF and both growing
    down. ifa comes down on Metal4 to the top plate and to R_L's upper head, ifb on Metal3
    to the bottom plate and to R_L's lower head. The IF runs drop below the right-hand
    c_tune at ``jog``."""
    r_load, c_if = cell.r_load, cell.c_if
    load_top = -10.0
    r_l = devices.rppd(canvas, r_load, left, load_top - r_load.length)
    upper, lower = r_l["b"], r_l["a"]
    ifb = left + r_load.width + 3.0  # ifb column, between R_L and C_IF
    c_if_left = ifb + 4.0
    placed = devices.cmim(canvas, c_if, c_if_left, -20.0 - c_if.length)
    top, bottom = placed["top"], placed["bottom"]
    ifa = top.center().x - 1.0  # ifa column, over the top plate

    # IFA ON METAL4
    canvas.via("Metal2", "Metal4", spines["ifa"])
    canvas.rect("Metal4", box(spines["ifa"].left, if_y[0], jog + 1.0, if_y[1]))
    canvas.rect("Metal4", box(jog, IF_LOW_Y[0], jog + 1.0, if_y[1]))
    canvas.rect("Metal4", box(jog, IF_LOW_Y[0], ifa + 2.0, IF_LOW_Y[1]))
    canvas.rect("Metal4", box(ifa, -14.0, ifa + 2.0, IF_LOW_Y[1]))
    riser = min(2.0, top.width() / 2)
    canvas.via("Metal4", "TopMetal1", box(ifa + 1.0 - riser, -18.0, ifa + 1.0 + riser, -14.0))
    canvas.rect("TopMetal1", box(ifa + 1.0 - riser, top.top - 1.0, ifa + 1.0 + riser, -14.0))
    canvas.via("Metal1", "Metal4", box(left, upper.bottom, left + max(1.0, r_load.width), upper.bottom + 2.0))
    canvas.rect("Metal4", box(left, upper.bottom, ifa + 2.0, upper.bottom + 2.0))

    # IFB ON METAL3
    canvas.via("Metal2", "Metal3", spines["ifb"])
    canvas.rect("Metal3", box(spines["ifb"].left, if_y[0], jog + 1.0, if_y[1]))
    canvas.rect("Metal3", box(jog, IF_LOW_Y[0], jog + 1.0, if_y[1]))
    canvas.rect("Metal3", box(jog, IF_LOW_Y[0], ifb + 1.0, IF_LOW_Y[1]))
    low = min(bottom.top - 3.0, lower.top - 1.5)
    canvas.rect("Metal3", box(ifb - 1.0, low, ifb + 1.0, IF_LOW_Y[1]))
    canvas.via("Metal3", "Metal5", box(ifb - 1.0, bottom.top - 3.0, c_if_left + 1.0, bottom.top - 1.0))
    canvas.via("Metal1", "Metal3", box(left, lower.top - 2.0, left + max(1.0, r_load.width), lower.top))
    canvas.rect("Metal3", box(left, lower.top - 2.0, ifb + 1.0, lower.top))
