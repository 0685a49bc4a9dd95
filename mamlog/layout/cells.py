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

TANK_Y = 60.0
SWITCH_Y = 10.0
CROSS_Y = 21.0
AXIS_GAP = 1.5
BUS = (44.0, 50.0)  # tank node buses on TopMetal1
TUNE_BUS = (52.0, 54.2)  # vtune on TopMetal2
VVAR_BUS = (-12.2, -10.0)  # varactor gate bias on TopMetal2
VLO_BUS = (-7.6, -5.4)  # switch gate bias on TopMetal2
IF_Y = (17.5, 18.5)
LO_INNER = 41.7  # inner edge of the LO coupling capacitors
R_LO_X = 80.0
TUNE_INNER = 88.5  # inner edge of the varactor coupling capacitors


def _fits(condition, field, message):
    if not condition:
        raise DesignError(f"lmv_core.{field}", f"{message}; the floorplan of the first layout does not hold it")


def lmv_core(layout, cell, gm, gm_ports):
    """The quad about x = 0 with the tank above it and lmv_gm below, flipped so that its
    Ls points away from the quad. Tank nodes run out on TopMetal1 buses to the coupling
    capacitors, varactors and bias resistors of each side."""
    canvas = Canvas(layout, "lmv_core")

    # LMV_GM, FLIPPED ABOUT THE X AXIS
    com_local = gm_ports["com"][1]
    flip = db.DCplxTrans(1, 0, True, -8.0 - com_local.right, 0.0)
    canvas.cell.insert(db.DCellInstArray(gm.cell_index(), flip))
    gm_box = {net: area.transformed(flip) for net, (metal, area) in gm_ports.items()}

    # SIZES THE FLOORPLAN MUST HOLD
    _fits(cell.c_lo.length <= BUS[1] - 22.6, "c_lo", f"c_lo is {cell.c_lo.length:g} um long")
    _fits(LO_INNER + cell.c_lo.width + 3.0 <= R_LO_X, "c_lo", f"c_lo is {cell.c_lo.width:g} um wide")
    _fits(cell.c_tune.length <= BUS[1] - 6.1, "c_tune", f"c_tune is {cell.c_tune.length:g} um long")
    outer = TUNE_INNER + cell.c_tune.width + 2.95 + devices.svaricap_cell(canvas, cell.varactor).dbbox().width()

    # QUAD
    switch_width = canvas.local(devices.mos_cell(canvas, "nmos", cell.switch), (1, 0))
    cross_width = canvas.local(devices.mos_cell(canvas, "nmosHV", cell.cross), (1, 0))
    switch_width = max(shape.right for shape in switch_width)
    cross_width = max(shape.right for shape in cross_width)
    _fits(cross_width >= 16.5, "cross", f"the cross pair is {cross_width:g} um wide, under the 16.5 um its columns need")
    _fits(switch_width >= 4.0, "switch", f"the switching pair is {switch_width:g} um wide, under the 4 um its columns need")
    _fits(switch_width <= cross_width, "switch", f"the switching pair ({switch_width:g} um) is wider than the cross pair ({cross_width:g} um)")
    m2 = devices.mos(canvas, "nmos", cell.switch, -AXIS_GAP - switch_width, SWITCH_Y)
    m3 = devices.mos(canvas, "nmos", cell.switch, AXIS_GAP + switch_width, SWITCH_Y, mirror=True)
    m4 = devices.mos(canvas, "nmosHV", cell.cross, -AXIS_GAP - cross_width, CROSS_Y)
    m5 = devices.mos(canvas, "nmosHV", cell.cross, AXIS_GAP + cross_width, CROSS_Y, mirror=True)

    # COM, SWITCH SOURCES TO THE COLLECTOR
    sources = canvas.rect("Metal2", box(m2["s"].left, m2["s"].bottom, m3["s"].right, m2["s"].top))
    canvas.via("Metal2", "Metal3", box(-0.5, sources.bottom, 0.5, sources.top))
    com = gm_box["com"]
    canvas.rect("Metal3", box(com.left, com.bottom, 0.5, com.top))
    canvas.rect("Metal3", box(-0.5, com.bottom, 0.5, sources.top))

    # SUBSTRATE TIES AROUND THE QUAD
    reach = AXIS_GAP + cross_width + 2.8
    devices.tie(canvas, box(-reach, 7.0, reach, 7.8))
    for sign in (-1, 1):
        devices.tie(canvas, box(sign * reach, 7.8, sign * (reach - 0.8), m4["g"].top + 1.0))

    # TANK
    tank = devices.spiral(canvas, "inductor3", cell.tank, 0.0, TANK_Y)
    canvas.rect("TopMetal2", box(tank["lc"].left, tank["lc"].bottom - 1.0, tank["lc"].right, tank["lc"].top))

    for sign, lead, drain in ((-1, tank["la"], m4["d"]), (1, tank["lb"], m5["d"])):
        # tank node bus and the drain column under it
        canvas.rect("TopMetal1", box(lead.left, BUS[0], lead.right, lead.top))
        canvas.rect("TopMetal1", box(sign * outer, BUS[0], lead.left if sign < 0 else lead.right, BUS[1]))
        column = box(sign * 18.0, drain.bottom, sign * 12.0, BUS[1] - 2.0)
        canvas.via("Metal2", "Metal5", box(column.left, drain.bottom, column.right, drain.top))
        canvas.rect("Metal5", column)
        canvas.via("Metal5", "TopMetal1", box(sign * 18.0, BUS[0] + 0.5, sign * 14.5, BUS[1] - 2.0))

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

    # EACH SIDE: LO COUPLING, VARACTOR AND THEIR BIAS
    for sign, switch in ((-1, m2), (1, m3)):
        _side(canvas, cell, sign, switch["g"], outer)

    # IF LOAD
    gm_right = gm.dbbox().transformed(flip).right
    _if_load(canvas, cell, max(70.0, gm_right + 10.0))

    # BIAS AND TUNE BUSES
    canvas.rect("TopMetal2", box(-outer - 12.0, VVAR_BUS[0], outer + 12.0, VVAR_BUS[1]))
    canvas.rect("TopMetal2", box(-R_LO_X - 2.0, VLO_BUS[0], R_LO_X + 2.0, VLO_BUS[1]))
    canvas.rect("TopMetal2", box(-outer - 5.5, TUNE_BUS[0], outer + 5.5, TUNE_BUS[1]))

    # PORTS
    for net, metal in (("rf", "Metal3"), ("vbb", "Metal1")):
        area = gm_box[net]
        canvas.rect(metal, area)
        canvas.label(net, metal, area.center().x, area.center().y)
    canvas.label("vss", "Metal1", 0.0, 7.4)
    canvas.label("vdd", "TopMetal2", 0.0, tank["lc"].bottom - 0.5)
    canvas.label("vtune", "TopMetal2", 0.0, sum(TUNE_BUS) / 2)
    canvas.label("vvar", "TopMetal2", 0.0, sum(VVAR_BUS) / 2)
    canvas.label("vlo", "TopMetal2", 0.0, sum(VLO_BUS) / 2)
    return canvas.cell


def _side(canvas, cell, sign, switch_gate, outer):
    """Coupling capacitors, varactor and bias resistors of one tank node, drawn for the
    left side (sign -1) or mirrored for the right."""

    def mirrored(x1, y1, x2, y2):
        return box(sign * x1, y1, sign * x2, y2)

    # LO COUPLING AND SWITCH GATE BIAS
    c_lo = cell.c_lo
    c_lo_x = -LO_INNER - c_lo.width if sign < 0 else LO_INNER
    lo = devices.cmim(canvas, c_lo, c_lo_x, 22.0)
    canvas.rect("TopMetal1", box(lo["top"].center().x - 3.0, lo["top"].top - 1.0, lo["top"].center().x + 3.0, BUS[0] + 0.5))
    plate_column = (LO_INNER + 2.3, LO_INNER + 5.3)
    canvas.via("Metal2", "Metal5", mirrored(plate_column[0], lo["bottom"].bottom, plate_column[1], lo["bottom"].bottom + 2.0))
    canvas.rect("Metal2", mirrored(plate_column[0], switch_gate.bottom, plate_column[1], lo["bottom"].bottom + 2.0))
    inner = switch_gate.left if sign < 0 else switch_gate.right
    canvas.via("Metal1", "Metal2", box(inner, switch_gate.bottom, inner - sign * 0.94, switch_gate.top))
    canvas.rect("Metal2", box(sign * (R_LO_X + 1.0), switch_gate.bottom, inner - sign * 0.6, switch_gate.top))

    r_lo = devices.rppd(canvas, cell.r_lo, sign * R_LO_X - cell.r_lo.width / 2, -5.0)
    upper, lower = r_lo["b"], r_lo["a"]
    canvas.rect("Metal1", box(upper.left, min(upper.bottom, switch_gate.top - 0.65), upper.right, switch_gate.top))
    canvas.via("Metal1", "Metal2", box(upper.center().x - 0.5, switch_gate.top - 0.65, upper.center().x + 0.5, switch_gate.top))
    canvas.rect("Metal1", box(lower.left, VLO_BUS[0], lower.right, lower.top))
    canvas.via("Metal1", "TopMetal2", box(sign * (R_LO_X - 2.0), VLO_BUS[0], sign * (R_LO_X + 2.0), VLO_BUS[1]))

    # VARACTOR COUPLING
    c_tune = cell.c_tune
    c_tune_x = -TUNE_INNER - c_tune.width if sign < 0 else TUNE_INNER
    tune = devices.cmim(canvas, c_tune, c_tune_x, 5.5)
    canvas.rect("TopMetal1", box(tune["top"].center().x - 3.0, tune["top"].top - 1.0, tune["top"].center().x + 3.0, BUS[0] + 0.5))

    # VARACTOR, BOTH GATES ON ONE NET
    varactor_x = sign * outer
    varactor = devices.svaricap(canvas, cell.varactor, varactor_x, 33.5, mirror=sign > 0)
    g1, g2, well = varactor["g1"], varactor["g2"], varactor["w"]
    inner_edge = varactor.outline.right if sign < 0 else varactor.outline.left
    strip = box(inner_edge - sign * 0.8, g2.bottom, inner_edge - sign * 1.8, g1.top)
    canvas.rect("Metal1", strip)
    for bar in (g1, g2):
        end = bar.right if sign < 0 else bar.left
        canvas.rect("Metal1", box(end + sign * 0.1, bar.bottom, strip.center().x, bar.top))
    tune_edge = tune["bottom"].left if sign < 0 else tune["bottom"].right
    canvas.via("Metal1", "Metal5", box(strip.left if sign < 0 else strip.right, 36.0, tune_edge - sign * 0.7, 39.0))

    # VARACTOR GATE BIAS
    r_tune = devices.rppd(canvas, cell.r_tune, sign * (outer + 10.0) - cell.r_tune.width / 2, -9.0)
    upper, lower = r_tune["b"], r_tune["a"]
    bar_end = g2.left if sign < 0 else g2.right
    canvas.rect("Metal1", box(upper.left, upper.bottom, upper.right, g2.top))
    canvas.rect("Metal1", box(upper.center().x, g2.bottom, bar_end - sign * 0.1, g2.top))
    canvas.rect("Metal1", box(lower.left, VVAR_BUS[0], lower.right, lower.top))
    canvas.via("Metal1", "TopMetal2", box(sign * (outer + 8.0), VVAR_BUS[0], sign * (outer + 12.0), VVAR_BUS[1]))

    # WELL TO VTUNE
    canvas.rect("Metal1", box(well.left if sign < 0 else well.right, well.bottom, sign * (outer + 3.0), well.top))
    stack = canvas.via("Metal1", "TopMetal2", box(sign * (outer + 5.5), well.center().y - 1.1, sign * (outer + 2.5), well.center().y + 1.1))
    canvas.rect("TopMetal2", box(stack.left, stack.bottom, stack.right, TUNE_BUS[1]))


def _if_load(canvas, cell, left):
    """C_IF and R_L right of the quad, below the bias buses, with the IF nodes brought down
    on Metal4 (ifa, to the top plate) and Metal3 (ifb, to the bottom plate)."""
    _fits(cell.c_if.width >= 45.0, "c_if", f"c_if is {cell.c_if.width:g} um wide, under the 45 um that its columns need")
    c_if = devices.cmim(canvas, cell.c_if, left, -20.0 - cell.c_if.length)
    right = left + cell.c_if.width
    ifa, ifb, load = right - 26.0, right - 12.0, right - 42.0

    canvas.via("Metal3", "Metal4", box(-4.5, IF_Y[0], -3.0, IF_Y[1]))
    canvas.rect("Metal4", box(-4.5, IF_Y[0], ifa + 2.0, IF_Y[1]))
    canvas.rect("Metal4", box(ifa, -14.0, ifa + 2.0, IF_Y[1]))
    canvas.via("Metal4", "TopMetal1", box(ifa - 1.0, -18.0, ifa + 3.0, -14.0))
    canvas.rect("TopMetal1", box(ifa - 1.0, c_if["top"].top - 1.0, ifa + 3.0, -14.0))

    canvas.rect("Metal3", box(3.0, IF_Y[0], ifb + 2.0, IF_Y[1]))
    canvas.rect("Metal3", box(ifb, -19.5, ifb + 2.0, IF_Y[1]))
    canvas.via("Metal3", "Metal5", box(ifb - 0.5, c_if["bottom"].top - 1.5, ifb + 2.5, c_if["bottom"].top + 0.5))

    r_load = devices.rppd(canvas, cell.r_load, load, -14.0)
    upper, lower = r_load["b"], r_load["a"]
    canvas.rect("Metal1", box(upper.left, upper.bottom, upper.right, -9.0))
    canvas.via("Metal1", "Metal4", box(load, -11.0, load + 3.0, -9.0))
    canvas.rect("Metal4", box(load, -11.0, ifa + 2.0, -9.0))
    canvas.rect("Metal1", box(lower.left, -18.4, lower.right, lower.top))
    canvas.via("Metal1", "Metal3", box(load, -18.4, load + 3.0, -16.4))
    canvas.rect("Metal3", box(load, -18.4, ifb + 2.0, -16.4))
