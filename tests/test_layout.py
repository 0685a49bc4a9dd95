import dataclasses
from pathlib import Path

import klayout.db as db
import pytest

from mamlog import layout
from mamlog.cli import main
from mamlog.design import DesignError, load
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


# FLOORPLAN BOUNDS OF LMV_CORE

def resized(field, **values):
    design = load(LMV)
    core = dataclasses.replace(design.lmv_core, **{field: dataclasses.replace(getattr(design.lmv_core, field), **values)})
    return dataclasses.replace(design, lmv_core=core)


FLOORPLAN = [
    ("c_lo", {"length": 27.45}, {"length": 27.4}),
    ("c_lo", {"width": 35.35}, {"width": 35.3}),
    ("c_tune", {"length": 43.95}, {"length": 43.9}),
    ("cross", {"width": 190.0, "fingers": 19}, {"width": 200.0, "fingers": 20}),
    ("switch", {"width": 35.0, "fingers": 7}, {"width": 40.0, "fingers": 8}),
    ("switch", {"width": 165.0, "fingers": 33}, {"width": 160.0, "fingers": 32}),
    ("c_if", {"width": 44.95}, {"width": 45.0}),
]


@pytest.mark.parametrize("field, outside, inside", FLOORPLAN, ids=[f"{case[0]}-{case[1]}" for case in FLOORPLAN])
def test_a_part_past_the_floorplan_is_refused_by_name(field, outside, inside):
    with pytest.raises(DesignError) as error:
        layout.draw(resized(field, **outside))
    assert str(error.value).startswith(f"lmv_core.{field}: "), str(error.value)
    layout.draw(resized(field, **inside))


def test_a_second_sizing_draws_every_cell():
    _, drawn = layout.draw(load(ROOT / "tests" / "cases" / "layout" / "varied.toml"))
    assert sorted(drawn) == ["lmv_core", "lmv_gm"]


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
