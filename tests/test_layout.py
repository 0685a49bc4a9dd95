import dataclasses
from pathlib import Path

import klayout.db as db
import pytest

from mamlog import layout
from mamlog.cli import main
from mamlog.design import DesignError, Inductor2, Inductor3, load, loads
from mamlog.kit import KitError, kit_root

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
    ("lmv_core", "varactor", {"width": 1000.0, "fingers": 100, "length": 2.0}),
    ("lmv_core", "varactor", {"width": 1.0, "fingers": 1}),
    ("lmv_core", "varactor", {"width": 0.3, "fingers": 1}),
    ("lmv_core", "varactor", {"width": 30.0, "fingers": 100, "length": 10.0}),
    ("lmv_core", "switch", {"width": 0.15, "fingers": 1}),
    ("lmv_core", "switch", {"width": 35.0, "fingers": 7}),
    ("lmv_core", "switch", {"width": 165.0, "fingers": 33}),
    ("lmv_core", "switch", {"width": 80.0, "fingers": 8, "length": 10.0}),
    ("lmv_core", "cross", {"width": 190.0, "fingers": 19}),
    ("lmv_core", "cross", {"width": 0.3, "fingers": 1}),
    ("lmv_core", "cross", {"width": 210.0, "fingers": 21, "length": 10.0}),
    ("lmv_core", "c_fixed", {"width": 30.0, "length": 30.0}),
    ("lmv_core", "c_fixed", {"width": 100.0, "length": 53.235}),
]


@pytest.mark.parametrize("cell, field, values", GROWN, ids=[f"{case[1]}-{case[2]}" for case in GROWN])
def test_the_floorplan_grows_with_the_size(cell, field, values):
    design = load(LMV)
    part = getattr(design, cell)
    part = dataclasses.replace(part, **{field: dataclasses.replace(getattr(part, field), **values)})
    _, drawn = layout.draw(dataclasses.replace(design, **{cell: part}))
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


# VARACTOR PAIR

def merged(cell, layer, window):
    layout = cell.layout()
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return (db.Region(cell.begin_shapes_rec(index)) & db.Region(window)).merged()


def test_varactors_sit_back_to_back_on_the_axis():
    drawn_layout, drawn = layout.draw(load(LMV))
    core = drawn["lmv_core"]
    dbu = drawn_layout.dbu
    gates = [inst for inst in core.each_inst() if inst.cell.name.startswith("nmosHV")]
    varactors = sorted((inst.dbbox() for inst in gates if inst.dbbox().width() > 25.0), key=lambda area: area.left)
    assert len(varactors) == 2
    left, right = varactors
    assert left.right < 0.0 < right.left
    assert left.left == pytest.approx(-right.right) and left.bottom == pytest.approx(right.bottom)

    # the source and drain strap runs across the axis, and vtune is labelled at its midpoint
    row = db.DBox(left.left - 5.0, left.bottom - 3.0, right.right + 5.0, left.top + 3.0).to_itype(dbu)
    strap = merged(core, (50, 0), row)
    assert any(polygon.bbox().left < row.center().x < polygon.bbox().right for polygon in strap.each())
    labels = [text for text in db.Texts(core.begin_shapes_rec(drawn_layout.find_layer(134, 25))).each()
              if text.string == "vtune"]
    assert len(labels) == 1 and labels[0].x == 0

    # mirror images of each other on every layer of the row
    mirror = db.Trans(db.Trans.M90)
    for layer in [(1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0)]:
        region = merged(core, layer, row)
        assert (region ^ region.transformed(mirror)).is_empty(), layer


def test_fixed_capacitor_sits_on_the_axis():
    drawn_layout, drawn = layout.draw(load(LMV))
    core = drawn["lmv_core"]
    fixed = [inst.dbbox() for inst in core.each_inst()
             if inst.cell.name.startswith("cmim") and inst.dbbox().width() < 10.0]
    assert len(fixed) == 1 and fixed[0].center().x == pytest.approx(0.0)
