import dataclasses
from collections import Counter
from decimal import Decimal
from fractions import Fraction
from pathlib import Path

import klayout.db as db
import pytest

from mamlog import layout, netlist
from mamlog.cli import main
from mamlog.design import CapCmim, DesignError, Inductor2, Inductor3, load, loads
from mamlog.kit import KitError, kit_root
from mamlog.layout import check as layout_check
from mamlog.layout.check import Mos

ROOT = Path(__file__).resolve().parents[1]
LMV = ROOT / "designs" / "lmv.toml"


@pytest.fixture(scope="module")
def builds(tmp_path_factory):
    design = load(LMV)
    return [layout.write(design, tmp_path_factory.mktemp(f"build{number}")) for number in (1, 2)]


def read(path):
    drawn = db.Layout()
    drawn.read(str(path))
    return drawn


def layers(drawn):
    return {(drawn.get_info(index).layer, drawn.get_info(index).datatype): index for index in drawn.layer_indexes()}


def shapes(drawn, cell, layer):
    """Merged polygons and sorted texts of a cell and everything below it on one layer."""
    index = layers(drawn).get(layer)
    if index is None:
        return db.Region(), []
    region = db.Region(cell.begin_shapes_rec(index)).merged()
    texts = sorted((text.string, text.x, text.y) for text in db.Texts(cell.begin_shapes_rec(index)).each())
    return region, texts


# REPEATED BUILDS

def test_builds_write_the_same_files(builds):
    first, second = builds
    assert [path.name for path in first] == [path.name for path in second]
    assert "lmv_gm.gds" in [path.name for path in first]


def test_builds_give_the_same_geometry(builds):
    for first, second in zip(*builds):
        one, two = read(first), read(second)
        names = sorted(cell.name for cell in one.each_cell())
        assert names == sorted(cell.name for cell in two.each_cell()), first.name
        for layer in sorted(set(layers(one)) | set(layers(two))):
            for name in names:
                region_one, texts_one = shapes(one, one.cell(name), layer)
                region_two, texts_two = shapes(two, two.cell(name), layer)
                where = f"{first.name} {name} {layer[0]}/{layer[1]}"
                assert (region_one ^ region_two).is_empty(), where
                assert texts_one == texts_two, where


def test_builds_are_not_empty(builds):
    for path in builds[0]:
        drawn = read(path)
        top = drawn.top_cell()
        assert top.name == path.stem
        assert not top.bbox().empty(), path.name


# KIT

def test_kit_root_refuses_nokit():
    with pytest.raises(KitError, match="nokit"):
        kit_root("nokit")


def test_design_refuses_nokit():
    with pytest.raises(DesignError, match="nokit"):
        dataclasses.replace(load(LMV), kit="nokit")


def test_layout_refuses_nokit(tmp_path):
    # The Design record refuses nokit, so the kit is forced past its check to reach the guard in draw.
    design = load(LMV)
    object.__setattr__(design, "kit", "nokit")
    with pytest.raises(KitError, match="nokit"):
        layout.write(design, tmp_path / "gds")
    assert not [path for path in tmp_path.rglob("*") if path.is_file()]


def test_build_refuses_nokit(tmp_path, capsys):
    toml = tmp_path / "nokit.toml"
    toml.write_text(LMV.read_text().replace('kit = "ihp-sg13g2"', 'kit = "nokit"'))
    assert main(["build", str(toml), "--cells", str(tmp_path / "cells"), "--gds", str(tmp_path / "gds")]) == 2
    assert "nokit" in capsys.readouterr().err
    assert [path.name for path in tmp_path.rglob("*")] == ["nokit.toml"]


# FLOORPLANS THAT GROW

# Each was once drawn broken, or refused by a bound that the floorplan no longer has.
GROWN = [
    ("lmv_gm", "c_ex", {"length": 8.0}),
    ("lmv_gm", "c_ex", {"width": 100.0, "length": 53.235}),
    ("lmv_gm", "r_base", {"length": 100.0}),
    ("lmv_gm", "r_base", {"width": 10.0, "length": 500.0}),
    ("lmv_gm", "ls", {"width": 25.0, "spacing": 2.1, "diameter": 125.82, "turns": 1}),
    ("lmv_core", "r_lo", {"length": 200.0}),
    ("lmv_core", "r_lo", {"width": 10.0, "length": 500.0}),
    ("lmv_core", "r_tune", {"length": 500.0}),
    ("lmv_core", "r_load", {"length": 500.0}),
    ("lmv_core", "c_lo", {"width": 2.4, "length": 2.4}),
    ("lmv_core", "c_lo", {"width": 60.0, "length": 60.0}),
    ("lmv_core", "c_tune", {"width": 100.0, "length": 2.4}),
    ("lmv_core", "c_tune", {"width": 72.965, "length": 72.965}),
    ("lmv_core", "c_if", {"width": 2.4, "length": 2.4}),
    ("lmv_core", "c_fixed", {"width": 21.6, "length": 40.0}),
    ("lmv_core", "varactor", {"width": 1000.0, "fingers": 100, "length": 2.0, "instances": 4}),
    ("lmv_core", "varactor", {"width": 1.0, "fingers": 1, "instances": 1}),
    ("lmv_core", "varactor", {"width": 0.33, "fingers": 1, "instances": 1}),
    ("lmv_core", "varactor", {"width": 33.0, "fingers": 100, "length": 10.0, "instances": 4}),
    ("lmv_core", "varactor", {"width": 0.66, "fingers": 2, "instances": 2}),
    ("lmv_core", "switch", {"width": 0.375, "fingers": 1}),
    ("lmv_core", "switch", {"width": 35.0, "fingers": 7}),
    ("lmv_core", "switch", {"width": 165.0, "fingers": 33, "instances": 3}),
    ("lmv_core", "switch", {"width": 80.0, "fingers": 8, "length": 10.0, "instances": 2}),
    ("lmv_core", "cross", {"width": 190.0, "fingers": 19, "instances": 1}),
    ("lmv_core", "cross", {"width": 0.33, "fingers": 1, "instances": 1}),
    ("lmv_core", "cross", {"width": 210.0, "fingers": 21, "length": 10.0, "instances": 3}),
    ("lmv_core", "cross", {"width": 40.0, "fingers": 100, "instances": 100}),
    ("lmv_core", "c_fixed", {"width": 30.0, "length": 30.0}),
    ("lmv_core", "c_fixed", {"width": 100.0, "length": 53.235}),
]


def resized(design, cell, field, values):
    part = getattr(design, cell)
    record = getattr(part, field)
    record = CapCmim(**values) if record is None else dataclasses.replace(record, **values)
    return dataclasses.replace(design, **{cell: dataclasses.replace(part, **{field: record})})


@pytest.mark.parametrize("cell, field, values", GROWN, ids=[f"{case[1]}-{case[2]}" for case in GROWN])
def test_the_floorplan_grows_with_the_size(cell, field, values):
    _, drawn = layout.draw(resized(load(LMV), cell, field, values))
    assert sorted(drawn) == ["lmv_core", "lmv_gm"]


def test_the_first_failing_sizes_are_signed_off_or_refused():
    """The four sizes once drawn broken are in a sizing that make edges signs off, or refused
    by name."""
    sizing = load(ROOT / "tests" / "cases" / "layout" / "long.toml")
    assert sizing.lmv_gm.c_ex.length == 8.0
    assert sizing.lmv_core.r_lo.length == 200.0
    assert sizing.lmv_gm.r_base.length == 100.0
    assert "long" in edge_sizings()
    text = LMV.read_text().replace("[lmv_core.c_lo]  # cap_cmim\nwidth = 18.3", "[lmv_core.c_lo]  # cap_cmim\nwidth = 1.5")
    assert "width = 1.5" in text
    with pytest.raises(DesignError, match=r"^lmv_core\.c_lo\.width: 1\.5 um is below 2\.4 um, where the kit's PCell"):
        loads(text)


def edge_sizings():
    """The sizings that the Makefile's edges target signs off, in its order."""
    for line in (ROOT / "Makefile").read_text().splitlines():
        if line.startswith("EDGES = "):
            return line.split("=", 1)[1].split()
    pytest.fail("the Makefile has no EDGES list")


def test_every_edge_sizing_exists_and_draws():
    names = edge_sizings()
    assert len(names) == len(set(names)) and names
    for name in names:
        _, drawn = layout.draw(load(ROOT / "tests" / "cases" / "layout" / f"{name}.toml"))
        assert sorted(drawn) == ["lmv_core", "lmv_gm"], name


# THE KIT'S PCELLS AGAINST THE DEVICE RECORDS

def pcell_layout():
    from mamlog.layout.draw import Canvas

    drawn = db.Layout()
    drawn.dbu = 0.001
    return Canvas(drawn, "probe")


@pytest.mark.parametrize("side", [2.395, 2.4, 3.0, 3.6, 7.777, 25.8])
def test_cmim_plate_matches_the_pcell(side):
    from mamlog.design import cmim_plate

    canvas = pcell_layout()
    cell = canvas.pcell("cmim", w=f"{side}u", l=f"{side}u")
    plate = canvas.local(cell, (126, 0))
    assert len(plate) == 1
    assert plate[0].width() == pytest.approx(cmim_plate(side), abs=1e-6)
    assert plate[0].height() == pytest.approx(cmim_plate(side), abs=1e-6)
    assert (cmim_plate(side) >= 1.64) == (side >= 2.4)


@pytest.mark.parametrize("record", [
    Inductor2(width=5.0, spacing=2.1, diameter=75.0, turns=2),
    Inductor2(width=2.0, spacing=2.1, diameter=14.76, turns=1),
    Inductor2(width=5.0, spacing=2.1, diameter=315.76, turns=2),
    Inductor3(width=6.0, spacing=2.1, diameter=110.0, turns=6),
    Inductor3(width=2.0, spacing=2.1, diameter=25.84, turns=2),
    Inductor3(width=10.0, spacing=4.2, diameter=180.0, turns=4),
], ids=lambda record: f"{record.model}-{record.width}-{record.diameter}-{record.turns}")
def test_spiral_nofill_matches_the_pcell(record):
    from mamlog.layout import devices

    canvas = pcell_layout()
    cell = devices.spiral_cell(canvas, record.pcell, record)
    nofill = canvas.local(cell, (5, 23))  # GatPoly:nofill, the layer of GFil.i
    assert len(nofill) == 1
    assert nofill[0].width() == pytest.approx(record.nofill_size, abs=0.002)
    assert nofill[0].height() == pytest.approx(record.nofill_size, abs=0.002)


# DRAWING GUARDS

def test_a_metal_under_its_minimum_width_is_refused():
    from mamlog.layout.draw import Canvas, box

    canvas = Canvas(db.Layout(), "guard")
    canvas.rect("Metal1", box(0.0, 0.0, 0.16, 1.0))
    with pytest.raises(ValueError, match="narrower"):
        canvas.rect("Metal1", box(0.0, 0.0, 0.155, 1.0))
    with pytest.raises(ValueError, match="too small for one TopVia2"):
        canvas.via("TopMetal1", "TopMetal2", box(0.0, 0.0, 2.05, 2.05))
    canvas.via("TopMetal1", "TopMetal2", box(0.0, 3.0, 2.1, 5.1))


# RF DEVICES AS THEIR INSTANCES

CASES = ROOT / "tests" / "cases" / "layout"
RF_PCELLS = ("rfnmos", "rfnmosHV")
MIRROR = db.Trans(db.Trans.M90)


def exact(value):
    return Fraction(Decimal(repr(value)))


def expected_devices(design):
    """The MOS PCell instances that lmv_core must hold, counted from the design records alone."""
    core = design.lmv_core
    found = Counter()
    for record in (core.switch, core.cross, core.varactor):
        finger = exact(record.instance_width) / record.instance_fingers
        found[Mos(record.pcell, record.instance_fingers, finger, exact(record.length))] += 2 * record.instances
    return found


@pytest.mark.parametrize("name", ["lmv", "hundred", "apart", "jog"])
def test_each_rf_device_is_drawn_as_its_instances(tmp_path, name):
    design = load(LMV if name == "lmv" else CASES / f"{name}.toml")
    layout.write(design, tmp_path / "gds")
    netlist.write(design, tmp_path / "cells")
    faults = []
    assert layout_check.layout_devices("lmv_core", tmp_path / "gds" / "lmv_core.gds", faults) == expected_devices(design)
    assert faults == []
    assert layout_check.check("lmv_core", tmp_path / "gds", tmp_path / "cells") == []


def rf_instances(cell):
    """Cell name, box and mirror flag of every RF PCell instance below a cell."""
    found = []
    iterator = db.RecursiveInstanceIterator(cell.layout(), cell)
    while not iterator.at_end():
        if iterator.inst_cell().name.split("$")[0] in RF_PCELLS:
            transform = iterator.dtrans() * iterator.inst_dtrans()
            found.append((iterator.inst_cell().name, iterator.inst_cell().dbbox().transformed(transform), transform.is_mirror()))
        iterator.next()
    return found


def unit_windows(cell):
    """Box of each unit column pair in lmv_core, by unit name."""
    windows = {}
    for instance in cell.each_inst():
        if instance.cell.name.startswith("lmv_core_"):
            windows[instance.cell.name] = windows.get(instance.cell.name, db.DBox()) + instance.dbbox()
    return windows


@pytest.mark.parametrize("name", ["lmv", "apart", "fixed", "varied"])
def test_pairs_and_varactors_are_mirrored_about_the_axis(name):
    drawn_layout, drawn = layout.draw(load(LMV if name == "lmv" else CASES / f"{name}.toml"))
    core = drawn["lmv_core"]
    instances = rf_instances(core)
    assert instances
    for cell_name, area, mirrored in instances:
        assert area.right < 0.0 or area.left > 0.0, area
        image = db.DBox(-area.right, area.bottom, -area.left, area.top)
        assert (cell_name, image, not mirrored) in instances, area

    windows = unit_windows(core)
    assert sorted(windows) == ["lmv_core_cross", "lmv_core_switch", "lmv_core_varactor"]
    for unit, window in windows.items():
        assert window.center().x == pytest.approx(0.0)
        for layer in [(1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0)]:
            region = merged(core, layer, window.to_itype(drawn_layout.dbu))
            assert (region ^ region.transformed(MIRROR)).is_empty(), (unit, layer)


def merged(cell, layer, window):
    layout = cell.layout()
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return (db.Region(cell.begin_shapes_rec(index)) & db.Region(window)).merged()


def test_vtune_meets_the_varactor_strap_only_at_its_midpoint():
    drawn_layout, drawn = layout.draw(load(LMV))
    core = drawn["lmv_core"]
    window = unit_windows(core)["lmv_core_varactor"]
    middle = window.center().y
    strap = db.DBox(-1.5, window.bottom, 1.5, window.top).to_itype(drawn_layout.dbu)
    vias = merged(core, (49, 0), strap)
    assert not vias.is_empty()
    for polygon in vias.each():
        area = polygon.bbox().to_dtype(drawn_layout.dbu)
        assert middle - 1.0 <= area.bottom and area.top <= middle + 1.0, area
    labels = [text for text in db.Texts(core.begin_shapes_rec(drawn_layout.find_layer(134, 25))).each()
              if text.string == "vtune"]
    assert len(labels) == 1 and labels[0].x == 0


def axis_capacitors(core):
    return [instance.dbbox() for instance in core.each_inst()
            if instance.cell.name.startswith("cmim") and instance.dbbox().center().x == pytest.approx(0.0)]


def test_a_design_without_c_fixed_draws_none():
    design = load(LMV)
    assert design.lmv_core.c_fixed is None
    _, drawn = layout.draw(design)
    assert axis_capacitors(drawn["lmv_core"]) == []
    assert load(CASES / "nofixed.toml").lmv_core.c_fixed is None
    _, drawn = layout.draw(load(CASES / "nofixed.toml"))
    assert axis_capacitors(drawn["lmv_core"]) == []


def test_c_fixed_sits_on_the_axis_above_the_varactors():
    _, drawn = layout.draw(load(CASES / "fixed.toml"))
    fixed = axis_capacitors(drawn["lmv_core"])
    assert len(fixed) == 1
    assert fixed[0].bottom > unit_windows(drawn["lmv_core"])["lmv_core_varactor"].top


# NARROW FINGERS

@pytest.mark.parametrize("width, length", [(0.375, 0.13), (0.325, 0.2)])
def test_the_narrowest_rfnmos_finger_that_takes_its_contacts_is_drawn(width, length):
    design = resized(load(LMV), "lmv_core", "switch", {"width": width, "length": length, "fingers": 1})
    _, drawn = layout.draw(design)
    assert sorted(drawn) == ["lmv_core", "lmv_gm"]


@pytest.mark.parametrize("width, length", [(0.37, 0.13), (0.32, 0.2), (0.3, 0.5), (0.15, 0.13)])
def test_an_rfnmos_finger_too_narrow_for_its_contacts_is_refused(width, length):
    design = resized(load(LMV), "lmv_core", "switch", {"width": width, "length": length, "fingers": 1})
    with pytest.raises(DesignError, match=r"^lmv_core\.switch\.width: finger width .* is too narrow for the rfnmos PCell"):
        layout.draw(design)


def test_build_names_a_finger_too_narrow_and_writes_nothing(tmp_path, capsys):
    toml = tmp_path / "narrow.toml"
    text = LMV.read_text().replace("width = 40.0  # um\nlength = 0.13  # um\nfingers = 8", "width = 2.96  # um\nlength = 0.13  # um\nfingers = 8")
    assert "width = 2.96" in text
    toml.write_text(text)
    assert main(["build", str(toml), "--cells", str(tmp_path / "cells"), "--gds", str(tmp_path / "gds")]) == 2
    assert capsys.readouterr().err.startswith("mamlog: lmv_core.switch.width: finger width 0.37 um is too narrow")
    assert [path.name for path in tmp_path.rglob("*")] == ["narrow.toml"]


def test_the_least_rfnmoshv_finger_is_drawn():
    design = resized(load(LMV), "lmv_core", "cross", {"width": 0.33, "fingers": 1, "instances": 1})
    design = resized(design, "lmv_core", "varactor", {"width": 0.33, "fingers": 1, "instances": 1})
    _, drawn = layout.draw(design)
    assert sorted(drawn) == ["lmv_core", "lmv_gm"]


# BUILD OUTPUT AND DRAWING HELPERS

def test_build_prints_no_pcell_warning(tmp_path, capfd):
    assert main(["build", str(LMV), "--cells", str(tmp_path / "cells"), "--gds", str(tmp_path / "gds")]) == 0
    out, err = capfd.readouterr()
    assert "Box.destroy" not in out + err
    assert out.split() == [str(tmp_path / "gds" / "lmv_gm.gds"), str(tmp_path / "gds" / "lmv_core.gds"),
                           str(tmp_path / "cells" / "lmv_gm.spice"), str(tmp_path / "cells" / "lmv_core.spice")]


@pytest.mark.parametrize("height, count", [(20.0, 1), (25.0, 1), (25.5, 2), (52.0, 2), (52.5, 3), (837.0, 32)])
def test_drain_bands_stay_under_the_slit_width(height, count):
    from mamlog.layout.cells import bands

    found = bands(10.0, 10.0 + height)
    assert len(found) == count
    assert found[0][0] == pytest.approx(10.0) and found[-1][1] == pytest.approx(10.0 + height)
    assert all(top - bottom <= 25.0 + 1e-9 for bottom, top in found)
    assert all(upper[0] - lower[1] == pytest.approx(2.0) for lower, upper in zip(found, found[1:]))
