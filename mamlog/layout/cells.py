import klayout.db as db

from mamlog.design import DesignError
from mamlog.layout import devices
from mamlog.layout.draw import Canvas, box


def leads_of(canvas, cell):
    return sorted(canvas.local(cell, (126, 2)) + canvas.local(cell, (134, 2)), key=lambda shape: shape.left)


# LMV_GM

def lmv_gm(layout, cell):
    """Q1 in its ring, Ls above it, C_ex on the left and the base bias resistor below
    the base node."""
    canvas = Canvas(layout, "lmv_gm")
    q1 = devices.npn(canvas, cell.q1, 0.0, 0.0)
    ring, emitter, base, collector = q1["ring"], q1["e"], q1["b"], q1["c"]
    centre = emitter.center().x

    # LS ABOVE, LEAD A ON THE EMITTER COLUMN
    ls_cell = devices.spiral_cell(canvas, "inductor2", cell.ls)
    ls_y = ring.top + 8.0
    ls = devices.spiral(canvas, "inductor2", cell.ls, centre - leads_of(canvas, ls_cell)[0].center().x, ls_y)
    la, lb = ls["la"], ls["lb"]
    stack = ring.top + 1.5

    canvas.vwire("Metal4", centre, emitter.bottom, stack + 3.0, 2.0)
    canvas.via("Metal4", "TopMetal1", box(la.left, stack, la.right, stack + 3.0))
    canvas.rect("TopMetal1", box(la.left, stack + 2.5, la.right, la.top))

    # LS RETURN TO THE RING
    canvas.rect("Metal1", box(lb.left, ring.top - 0.8, lb.right, stack + 3.0))
    canvas.via("Metal1", "TopMetal1", box(lb.left, stack, lb.right, stack + 3.0))
    canvas.rect("TopMetal1", box(lb.left, stack + 2.5, lb.right, lb.top))

    # C_EX, TOP PLATE ON THE BASE
    width, length = cell.c_ex.width, cell.c_ex.length
    c_ex = devices.cmim(canvas, cell.c_ex, ring.left - 6.0 - width, stack + 3.0 - length)
    canvas.rect("Metal5", box(c_ex["bottom"].right - 1.0, stack, la.left + 1.0, stack + 3.0))

    base_y = base.center().y
    column = ring.left - 3.0
    canvas.rect("Metal3", box(column - 0.5, base.bottom, base.left + 0.5, base.top))
    canvas.rect("Metal3", box(column - 1.5, base_y - 0.5, ring.left, base_y + 0.5))
    canvas.via("Metal3", "TopMetal1", box(column - 1.5, base_y - 1.5, column + 1.5, base_y + 1.5))
    canvas.rect("TopMetal1", box(c_ex["top"].right - 1.0, base_y - 1.5, column + 1.5, base_y + 1.5))

    # BASE BIAS RESISTOR
    r_base = devices.rppd(canvas, cell.r_base, column - cell.r_base.width / 2, base_y - 4.0 - cell.r_base.length)
    upper, lower = r_base["b"], r_base["a"]
    canvas.rect("Metal1", box(upper.left, upper.bottom, upper.right, base_y - 2.5))
    canvas.via("Metal1", "Metal3", box(column - 0.5, base_y - 3.0, column + 0.5, base_y - 2.0))
    canvas.rect("Metal3", box(column - 0.5, base_y - 3.0, column + 0.5, base_y))
    canvas.rect("Metal1", box(lower.left, lower.bottom - 2.0, lower.right, lower.top))

    # COLLECTOR OUT TO THE RIGHT
    canvas.rect("Metal3", box(collector.right - 0.5, collector.bottom, ring.right + 3.0, collector.top))

    # PORTS
    ports = {
        "rf": ("Metal3", box(column - 0.5, base_y - 0.5, column + 0.5, base_y + 0.5)),
        "com": ("Metal3", box(ring.right + 2.0, collector.bottom, ring.right + 3.0, collector.top)),
        "vbb": ("Metal1", box(lower.left, lower.bottom - 2.0, lower.right, lower.bottom - 1.0)),
        "vss": ("Metal1", box(ring.left + 2.0, ring.bottom, ring.left + 3.0, ring.bottom + 0.8)),
    }
    for net, (metal, area) in ports.items():
        canvas.label(net, metal, area.center().x, area.center().y)
    return canvas.cell, ports


# LMV_CORE

SWITCH_Y = 10.0
CROSS_Y = 21.0
AXIS_GAP = 1.5
QUAD_TOP = 41.0  # top of the cross-coupled gate routes
BUS_HEIGHT = 6.0  # tank node buses on TopMetal1
VLO_BUS = (-7.6, -5.4)  # switch gate bias on TopMetal2
IF_Y = (17.5, 18.5)
IF_LOW_Y = (11.5, 12.5)  # IF runs below the right-hand c_tune
LO_Y = 22.0  # bottom of the LO coupling capacitors
R_LO_X = 80.0
VARACTOR_GAP = 1.23  # each varactor's active area starts this far from the axis
PLATE = 0.6  # Metal5 bottom plate beyond the MIM
DRAIN_COLUMN = 12.0  # inner edge of the Metal5 columns from the cross drains to the buses


def _fits(condition, field, message):
    if not condition:
        raise DesignError(f"lmv_core.{field}", f"{message}; the floorplan of lmv_core does not hold it")


def lmv_core(layout, cell, gm, gm_ports):
    """The quad about x = 0, the varactor pair above it on the axis under the tank buses, and
    the tank above them. lmv_gm sits below, flipped so that its Ls points away from the quad.
    Each side holds its LO coupling capacitor beside the quad and its varactor coupling
    capacitor beside the varactor, both hanging from the bus."""
    canvas = Canvas(layout, "lmv_core")

    # LMV_GM, FLIPPED ABOUT THE X AXIS
    com_local = gm_ports["com"][1]
    flip = db.DCplxTrans(1, 0, True, -8.0 - com_local.right, 0.0)
    canvas.cell.insert(db.DCellInstArray(gm.cell_index(), flip))
    gm_box = {net: area.transformed(flip) for net, (metal, area) in gm_ports.items()}
    gm_outline = gm.dbbox().transformed(flip)

    # QUAD
    switch_width = max(shape.right for shape in canvas.local(devices.mos_cell(canvas, "nmos", cell.switch), (1, 0)))
    cross_width = max(shape.right for shape in canvas.local(devices.mos_cell(canvas, "nmosHV", cell.cross), (1, 0)))
    _fits(cross_width >= 16.5, "cross", f"the cross pair is {cross_width:g} um wide, under the 16.5 um its columns need")
    _fits(switch_width >= 4.0, "switch", f"the switching pair is {switch_width:g} um wide, under the 4 um its columns need")
    _fits(switch_width <= cross_width, "switch", f"the switching pair ({switch_width:g} um) is wider than the cross pair ({cross_width:g} um)")
    m2 = devices.mos(canvas, "nmos", cell.switch, -AXIS_GAP - switch_width, SWITCH_Y)
    m3 = devices.mos(canvas, "nmos", cell.switch, AXIS_GAP + switch_width, SWITCH_Y, mirror=True)
    m4 = devices.mos(canvas, "nmosHV", cell.cross, -AXIS_GAP - cross_width, CROSS_Y)
    m5 = devices.mos(canvas, "nmosHV", cell.cross, AXIS_GAP + cross_width, CROSS_Y, mirror=True)

    # FLOORPLAN ABOVE THE QUAD
    reach = AXIS_GAP + cross_width + 2.8  # outer edge of the quad's substrate ties
    lo_inner = reach + 2.0
    _fits(cell.c_lo.width >= 6.0, "c_lo", f"c_lo is {cell.c_lo.width:g} um wide, under the 6 um its plate column needs")
    lo_top = LO_Y + cell.c_lo.length + PLATE
    varactor_active = canvas.local(devices.mos_cell(canvas, "nmosHV", cell.varactor), (1, 0))
    varactor_width = max(shape.right for shape in varactor_active)
    finger = cell.varactor.width / cell.varactor.fingers
    _fits(finger >= 1.0, "varactor", f"the varactor's fingers are {finger:g} um wide, under the 1 um its strap vias need")
    varactor_y = max(QUAD_TOP + 4.0, lo_top + 3.0)  # active bottom, clear of the quad and of c_lo
    fixed_y = varactor_y + max(shape.top for shape in varactor_active) + 3.5
    bus_bottom = max(
        fixed_y + cell.c_fixed.length + 2.5,
        gm_outline.top + 1.0 + PLATE + cell.c_tune.length + 1.0,  # c_tune clear of lmv_gm
    )
    bus = (bus_bottom, bus_bottom + BUS_HEIGHT)

    # COM, SWITCH SOURCES TO THE COLLECTOR
    sources = canvas.rect("Metal2", box(m2["s"].left, m2["s"].bottom, m3["s"].right, m2["s"].top))
    canvas.via("Metal2", "Metal3", box(-0.5, sources.bottom, 0.5, sources.top))
    com = gm_box["com"]
    canvas.rect("Metal3", box(com.left, com.bottom, 0.5, com.top))
    canvas.rect("Metal3", box(-0.5, com.bottom, 0.5, sources.top))

    # SUBSTRATE TIES AROUND THE QUAD
    devices.tie(canvas, box(-reach, 7.0, reach, 7.8))
    for sign in (-1, 1):
        devices.tie(canvas, box(sign * reach, 7.8, sign * (reach - 0.8), m4["g"].top + 1.0))

    # VARACTOR PAIR, BACK TO BACK ON ONE STRAP
    left = devices.varactor(canvas, cell.varactor, -VARACTOR_GAP - varactor_width, varactor_y)
    right = devices.varactor(canvas, cell.varactor, VARACTOR_GAP + varactor_width, varactor_y, mirror=True)
    strap = box(left["sd"].left, left["sd"].bottom, right["sd"].right, left["sd"].top)
    canvas.via("Metal2", "Metal4", strap)
    active = left["active"] + right["active"]
    for y in (active.bottom - 2.65, active.top + 1.85):
        devices.tie(canvas, box(active.left, y, active.right, y + 0.8))

    # COUPLING CAPACITORS AND BIAS RESISTORS OUTSIDE THE VARACTORS' GATE STACKS AND C_LO
    tune_inner = max(right.outline.right + 1.5, lo_inner + cell.c_lo.width + PLATE + 1.5) + PLATE
    tune_outer = tune_inner + cell.c_tune.width
    r_tune_x = tune_outer + PLATE + 2.5

    # FIXED CAPACITOR ON THE AXIS, BETWEEN THE DRAIN COLUMNS
    fixed = devices.cmim(canvas, cell.c_fixed, -cell.c_fixed.width / 2, fixed_y)
    widest = 2 * (DRAIN_COLUMN - 0.6 - PLATE)  # M5.f, wide Metal5
    _fits(cell.c_fixed.width <= widest + 1e-9, "c_fixed",
          f"c_fixed is {cell.c_fixed.width:g} um wide, more than the {widest:g} um that the drain columns leave")

    # TANK
    tune_wire = (bus[1] + 1.5, bus[1] + 3.7)  # vtune and vvar on TopMetal2 between the buses and the tank
    vvar_wire = (tune_wire[1] + 2.0, tune_wire[1] + 4.2)
    tank_y = vvar_wire[1] + 4.5
    tank = devices.spiral(canvas, "inductor3", cell.tank, 0.0, tank_y)
    canvas.rect("TopMetal2", box(tank["lc"].left, tank["lc"].bottom - 1.0, tank["lc"].right, tank["lc"].top))

    for sign, lead, drain in ((-1, tank["la"], m4["d"]), (1, tank["lb"], m5["d"])):
        # tank node bus and the drain column under it
        canvas.rect("TopMetal1", box(lead.left, bus[0], lead.right, lead.top))
        inner = min(abs(lead.right if sign < 0 else lead.left), DRAIN_COLUMN)
        canvas.rect("TopMetal1", box(sign * tune_outer, bus[0], sign * inner, bus[1]))
        column = box(sign * (DRAIN_COLUMN + 6.0), drain.bottom, sign * DRAIN_COLUMN, bus[1] - 2.0)
        canvas.via("Metal2", "Metal5", box(column.left, drain.bottom, column.right, drain.top))
        canvas.rect("Metal5", column)
        canvas.via("Metal5", "TopMetal1", box(sign * (DRAIN_COLUMN + 6.0), bus[0] + 0.5, sign * (DRAIN_COLUMN + 2.5), bus[1] - 2.0))

    # FIXED CAPACITOR, TOP PLATE TO THE TKP COLUMN AND BOTTOM PLATE TO THE TKN COLUMN
    plate = fixed["top"]
    _fits(plate.height() >= 1.64, "c_fixed", f"c_fixed is {cell.c_fixed.length:g} um long, too short for a TopMetal1 lead to tkp")
    canvas.rect("TopMetal1", box(-DRAIN_COLUMN - 1.0, plate.bottom, plate.left + 0.5, plate.top))
    canvas.via("Metal5", "TopMetal1", box(-DRAIN_COLUMN - 5.5, plate.bottom, -DRAIN_COLUMN - 0.5, plate.top))
    bottom_plate = fixed["bottom"]
    canvas.rect("Metal5", box(bottom_plate.right - 0.5, bottom_plate.bottom, DRAIN_COLUMN + 0.5, bottom_plate.top))

    # VTUNE, FED AT THE STRAP'S MIDPOINT
    canvas.rect("Metal4", box(-1.0, strap.bottom, 1.0, tune_wire[1]))
    canvas.via("Metal4", "TopMetal2", box(-1.1, tune_wire[0], 1.1, tune_wire[1]))
    canvas.rect("TopMetal2", box(-tune_outer, tune_wire[0], tune_outer, tune_wire[1]))

    # CROSS-COUPLED GATES
    gate = m4["g"]
    canvas.via("Metal1", "Metal4", box(-10.0, gate.bottom, -8.0, gate.top))
    canvas.rect("Metal4", box(-10.0, gate.bottom, -8.0, 37.5))
    canvas.rect("Metal4", box(-10.0, 36.0, 17.0, 37.5))
    canvas.via("Metal4", "Metal5", box(13.0, 36.0, 17.0, 37.5))
    gate = m5["g"]
    canvas.via("Metal1", "Metal3", box(8.0, gate.bottom, 10.0, gate.top))
    canvas.rect("Metal3", box(8.0, gate.bottom, 10.0, 41.0))
    canvas.rect("Metal3", box(-17.0, 39.5, 10.0, 41.0))
    canvas.via("Metal3", "Metal5", box(-17.0, 39.5, -13.0, 41.0))

    # IF NODES, SWITCH DRAINS TO CROSS SOURCES
    for sign, switch, cross, net in ((-1, m2, m4, "ifa"), (1, m3, m5, "ifb")):
        column = box(sign * 4.5, switch["d"].bottom, sign * 3.0, cross["s"].top)
        canvas.via("Metal2", "Metal3", box(column.left, switch["d"].bottom, column.right, switch["d"].top))
        canvas.via("Metal2", "Metal3", box(column.left, cross["s"].bottom, column.right, cross["s"].top))
        canvas.rect("Metal3", column)
        canvas.label(net, "Metal3", column.center().x, (switch["d"].top + cross["s"].bottom) / 2)

    # EACH SIDE: LO COUPLING, VARACTOR COUPLING AND THEIR BIAS
    places = {"lo_inner": lo_inner, "tune_inner": tune_inner, "r_tune_x": r_tune_x, "bus": bus, "vvar": vvar_wire}
    for sign, switch, varactor in ((-1, m2, left), (1, m3, right)):
        _side(canvas, cell, sign, switch["g"], varactor["g"], places)

    # IF LOAD
    _if_load(canvas, cell, max(70.0, gm_outline.right + 10.0), lo_inner + cell.c_lo.width + PLATE + 0.75)

    # BIAS BUSES
    canvas.rect("TopMetal2", box(-r_tune_x - 2.0, vvar_wire[0], r_tune_x + 2.0, vvar_wire[1]))
    canvas.rect("TopMetal2", box(-R_LO_X - 2.0, VLO_BUS[0], R_LO_X + 2.0, VLO_BUS[1]))

    # PORTS
    for net, metal in (("rf", "Metal3"), ("vbb", "Metal1")):
        area = gm_box[net]
        canvas.rect(metal, area)
        canvas.label(net, metal, area.center().x, area.center().y)
    canvas.label("vss", "Metal1", 0.0, 7.4)
    canvas.label("vdd", "TopMetal2", 0.0, tank["lc"].bottom - 0.5)
    canvas.label("vtune", "TopMetal2", 0.0, sum(tune_wire) / 2)
    canvas.label("vvar", "TopMetal2", 0.0, sum(vvar_wire) / 2)
    canvas.label("vlo", "TopMetal2", 0.0, sum(VLO_BUS) / 2)
    return canvas.cell


def _side(canvas, cell, sign, switch_gate, varactor_gate, places):
    """Coupling capacitors and bias resistors of one tank node, drawn for the left side
    (sign -1) or mirrored for the right."""
    bus = places["bus"]

    def mirrored(x1, y1, x2, y2):
        return box(sign * x1, y1, sign * x2, y2)

    # LO COUPLING AND SWITCH GATE BIAS
    c_lo = cell.c_lo
    lo_inner = places["lo_inner"]
    lo = devices.cmim(canvas, c_lo, -lo_inner - c_lo.width if sign < 0 else lo_inner, LO_Y)
    half = min(3.0, lo["top"].width() / 2)
    canvas.rect("TopMetal1", box(lo["top"].center().x - half, lo["top"].top - 1.0, lo["top"].center().x + half, bus[0] + 0.5))
    plate_column = (lo_inner + 0.5, lo_inner + 3.5)
    canvas.via("Metal2", "Metal5", mirrored(plate_column[0], lo["bottom"].bottom, plate_column[1], lo["bottom"].bottom + 2.0))
    canvas.rect("Metal2", mirrored(plate_column[0], switch_gate.bottom, plate_column[1], lo["bottom"].bottom + 2.0))
    inner = switch_gate.left if sign < 0 else switch_gate.right
    canvas.via("Metal1", "Metal2", box(inner, switch_gate.bottom, inner - sign * 0.94, switch_gate.top))
    canvas.rect("Metal2", box(sign * (R_LO_X + 1.0), switch_gate.bottom, inner - sign * 0.6, switch_gate.top))

    r_lo = devices.rppd(canvas, cell.r_lo, sign * R_LO_X - cell.r_lo.width / 2, VLO_BUS[1] + 0.4)
    upper, lower = r_lo["b"], r_lo["a"]
    _fits(upper.top <= switch_gate.top, "r_lo", f"r_lo is {cell.r_lo.length:g} um long and reaches past the switch gate wire")
    canvas.rect("Metal1", box(upper.left, min(upper.bottom, switch_gate.top - 0.65), upper.right, switch_gate.top))
    canvas.via("Metal1", "Metal2", box(upper.center().x - 0.5, switch_gate.top - 0.65, upper.center().x + 0.5, switch_gate.top))
    canvas.rect("Metal1", box(lower.left, VLO_BUS[0], lower.right, lower.top))
    canvas.via("Metal1", "TopMetal2", box(sign * (R_LO_X - 2.0), VLO_BUS[0], sign * (R_LO_X + 2.0), VLO_BUS[1]))

    # VARACTOR COUPLING, HANGING FROM THE BUS
    c_tune = cell.c_tune
    tune_inner = places["tune_inner"]
    tune_y = bus[0] - 1.0 - c_tune.length
    tune = devices.cmim(canvas, c_tune, -tune_inner - c_tune.width if sign < 0 else tune_inner, tune_y)
    plate = tune["top"]
    _fits(plate.width() >= 1.64, "c_tune", f"c_tune is {c_tune.width:g} um wide, too narrow for its TopMetal1 lead to the bus")
    canvas.rect("TopMetal1", box(plate.left, plate.top - 1.0, plate.right, bus[0] + 0.5))
    # Metal4 under the drain columns, up to Metal5 inside the bottom plate
    inner_plate = tune["bottom"].right if sign < 0 else tune["bottom"].left
    reach = min(3.0, tune["bottom"].width() / 2)
    gate_top = max(varactor_gate.top, tune["bottom"].bottom + 2.0)
    canvas.rect("Metal4", box(varactor_gate.left if sign < 0 else varactor_gate.right, varactor_gate.bottom,
                              inner_plate + sign * reach, gate_top))
    canvas.via("Metal4", "Metal5", box(inner_plate + sign * 0.3, max(varactor_gate.bottom, tune["bottom"].bottom + 0.3),
                                       inner_plate + sign * reach, gate_top))

    # VARACTOR GATE BIAS, HANGING FROM THE VVAR WIRE BESIDE C_TUNE
    bottom_plate = tune["bottom"]
    vvar = places["vvar"]
    r_tune_x = sign * places["r_tune_x"]
    r_tune = devices.rppd(canvas, cell.r_tune, r_tune_x - cell.r_tune.width / 2, vvar[0] - 1.5 - cell.r_tune.length)
    upper, lower = r_tune["b"], r_tune["a"]
    _fits(lower.bottom >= bottom_plate.bottom + 1.0, "r_tune",
          f"r_tune is {cell.r_tune.length:g} um long and reaches below its coupling capacitor")
    canvas.rect("Metal1", box(upper.left, upper.bottom, upper.right, vvar[1]))
    canvas.via("Metal1", "TopMetal2", box(r_tune_x - 2.0, vvar[0], r_tune_x + 2.0, vvar[1]))
    head = min(lower.bottom, bottom_plate.top - 3.0)
    canvas.rect("Metal1", box(lower.left, head, lower.right, lower.top))
    outer_plate = bottom_plate.left if sign < 0 else bottom_plate.right
    canvas.via("Metal1", "Metal5", box(outer_plate - sign * 0.5, head, r_tune_x + sign * 0.45, head + 2.0))


def _if_load(canvas, cell, left, jog):
    """C_IF and R_L right of the quad, below the bias buses, with the IF nodes brought down
    on Metal4 (ifa, to the top plate) and Metal3 (ifb, to the bottom plate). The IF runs
    drop below the right-hand c_tune at ``jog``."""
    _fits(cell.c_if.width >= 45.0, "c_if", f"c_if is {cell.c_if.width:g} um wide, under the 45 um that its columns need")
    c_if = devices.cmim(canvas, cell.c_if, left, -20.0 - cell.c_if.length)
    right = left + cell.c_if.width
    ifa, ifb, load = right - 26.0, right - 12.0, right - 42.0

    canvas.via("Metal3", "Metal4", box(-4.5, IF_Y[0], -3.0, IF_Y[1]))
    canvas.rect("Metal4", box(-4.5, IF_Y[0], jog + 1.0, IF_Y[1]))
    canvas.rect("Metal4", box(jog, IF_LOW_Y[0], jog + 1.0, IF_Y[1]))
    canvas.rect("Metal4", box(jog, IF_LOW_Y[0], ifa + 2.0, IF_LOW_Y[1]))
    canvas.rect("Metal4", box(ifa, -14.0, ifa + 2.0, IF_LOW_Y[1]))
    canvas.via("Metal4", "TopMetal1", box(ifa - 1.0, -18.0, ifa + 3.0, -14.0))
    canvas.rect("TopMetal1", box(ifa - 1.0, c_if["top"].top - 1.0, ifa + 3.0, -14.0))

    canvas.rect("Metal3", box(3.0, IF_Y[0], jog + 1.0, IF_Y[1]))
    canvas.rect("Metal3", box(jog, IF_LOW_Y[0], jog + 1.0, IF_Y[1]))
    canvas.rect("Metal3", box(jog, IF_LOW_Y[0], ifb + 2.0, IF_LOW_Y[1]))
    canvas.rect("Metal3", box(ifb, -19.5, ifb + 2.0, IF_LOW_Y[1]))
    canvas.via("Metal3", "Metal5", box(ifb - 0.5, c_if["bottom"].top - 1.5, ifb + 2.5, c_if["bottom"].top + 0.5))

    r_load = devices.rppd(canvas, cell.r_load, load, -14.0)
    upper, lower = r_load["b"], r_load["a"]
    canvas.rect("Metal1", box(upper.left, upper.bottom, upper.right, -9.0))
    canvas.via("Metal1", "Metal4", box(load, -11.0, load + 3.0, -9.0))
    canvas.rect("Metal4", box(load, -11.0, ifa + 2.0, -9.0))
    canvas.rect("Metal1", box(lower.left, -18.4, lower.right, lower.top))
    canvas.via("Metal1", "Metal3", box(load, -18.4, load + 3.0, -16.4))
    canvas.rect("Metal3", box(load, -18.4, ifb + 2.0, -16.4))
