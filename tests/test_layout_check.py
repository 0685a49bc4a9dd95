import shutil
from pathlib import Path

import klayout.db as db
import pytest

from mamlog import layout, netlist
from mamlog.cli import main
from mamlog.design import load
from mamlog.layout.check import CheckError, check
from mamlog.layout.draw import Canvas, box

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "layout_check"
LMV = ROOT / "designs" / "lmv.toml"

CROSS = {"w": "40u", "l": "0.45u", "ng": "4"}  # one instance of cross_3x4


# LAYOUTS

def canvas(name):
    drawn = db.Layout()
    drawn.dbu = 0.001
    return Canvas(drawn, name)


def row(target, pcell, count, y=0.0, **parameters):
    """count instances of one PCell variant side by side; returns the variant cell."""
    cell = target.pcell(pcell, **parameters)
    pitch = cell.dbbox().width() + 2.0
    for index in range(count):
        target.place(cell, index * pitch, y)
    return cell


def write(target, folder):
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    options.select_cell(target.cell.cell_index())
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{target.cell.name}.gds").write_bytes(target.layout.write_bytes(options))
    return folder


def cross(tmp_path, draw):
    """cross_3x4 drawn by draw(canvas), checked against its netlist."""
    target = canvas("cross_3x4")
    draw(target)
    return check("cross_3x4", write(target, tmp_path / "gds"), CASES)


def layer(cell, number):
    return cell.layout().layer(number, 0)


# CASES THAT PASS

def test_36_single_fingers_match_their_netlist(tmp_path):
    target = canvas("varactor_36x1")
    row(target, "rfnmosHV", 36, w="10u", l="0.45u", ng="1")
    assert check("varactor_36x1", write(target, tmp_path / "gds"), CASES) == []


def test_three_instances_of_four_fingers_match(tmp_path):
    assert cross(tmp_path, lambda target: row(target, "rfnmosHV", 3, **CROSS)) == []


def test_mixed_cell_matches(tmp_path):
    target = canvas("mixed")
    row(target, "rfnmos", 4, w="20u", l="0.13u", ng="4")
    row(target, "rfnmosHV", 2, y=20.0, **CROSS)
    row(target, "nmosHV", 1, y=40.0, w="2u", l="0.5u", ng="1")
    target.place(target.pcell("cmim", w="5u", l="5u"), 0.0, 60.0)
    target.place(target.pcell("rppd", w="0.5u", l="10u"), 20.0, 60.0)
    assert check("mixed", write(target, tmp_path / "gds"), CASES) == []


def test_subcell_from_another_file_matches(tmp_path):
    target = canvas("pair_top")
    half = Canvas(target.layout, "pair_half")
    row(half, "rfnmos", 2, w="4u", l="0.13u", ng="2")
    target.cell.insert(db.DCellInstArray(half.cell.cell_index(), db.DTrans(0.0, 0.0)))
    target.cell.insert(db.DCellInstArray(half.cell.cell_index(), db.DTrans(db.DTrans.M90, 0.0, 0.0)))
    row(target, "rfnmosHV", 1, y=20.0, w="20u", l="0.45u", ng="2")
    assert check("pair_top", write(target, tmp_path / "gds"), CASES) == []


def test_recognition_does_not_depend_on_the_order_of_the_cells(tmp_path):
    names = []
    for order in (("40u", "4"), ("10u", "1")), (("10u", "1"), ("40u", "4")):
        target = canvas("order")
        cells = {}
        for y, (width, fingers) in enumerate(order):
            count = 1 if fingers == "4" else 2
            cells[fingers] = row(target, "rfnmosHV", count, y=20.0 * y, w=width, l="0.45u", ng=fingers)
        names.append(cells["4"].name)
        assert check("order", write(target, tmp_path / "_".join(fingers for _, fingers in order)), CASES) == []
    assert names == ["rfnmosHV", "rfnmosHV$1"]


def test_an_array_counts_every_member(tmp_path):
    target = canvas("varactor_36x1")
    cell = target.pcell("rfnmosHV", w="10u", l="0.45u", ng="1")
    pitch = cell.dbbox().width() + 2.0
    target.cell.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(), db.DVector(pitch, 0), db.DVector(0, 20.0), 6, 6))
    assert check("varactor_36x1", write(target, tmp_path / "gds"), CASES) == []


# CASES THAT FAIL

def test_one_device_of_36_fingers_is_not_36_devices(tmp_path):
    target = canvas("varactor_36x1")
    row(target, "rfnmosHV", 1, w="360u", l="0.45u", ng="36")
    assert check("varactor_36x1", write(target, tmp_path / "gds"), CASES) == [
        "36 rfnmosHV of 1 finger of 10 um at L = 0.45 um in the netlist and not in the layout (netlist 36, layout 0)",
        "1 rfnmosHV of 36 fingers of 10 um at L = 0.45 um in the layout and not in the netlist (layout 1, netlist 0)",
    ]


def test_plain_nmoshv_is_not_the_rf_card(tmp_path):
    assert cross(tmp_path, lambda target: row(target, "nmosHV", 3, **CROSS)) == [
        "3 rfnmosHV of 4 fingers of 10 um at L = 0.45 um in the netlist and not in the layout (netlist 3, layout 0)",
        "3 nmosHV of 4 fingers of 10 um at L = 0.45 um in the layout and not in the netlist (layout 3, netlist 0)",
    ]


def test_one_finger_too_few(tmp_path):
    def draw(target):
        row(target, "rfnmosHV", 2, **CROSS)
        row(target, "rfnmosHV", 1, y=20.0, w="30u", l="0.45u", ng="3")

    assert cross(tmp_path, draw) == [
        "1 rfnmosHV of 4 fingers of 10 um at L = 0.45 um in the netlist and not in the layout (netlist 3, layout 2)",
        "1 rfnmosHV of 3 fingers of 10 um at L = 0.45 um in the layout and not in the netlist (layout 1, netlist 0)",
    ]


@pytest.mark.parametrize("count, fault", [
    (4, "1 rfnmosHV of 4 fingers of 10 um at L = 0.45 um in the layout and not in the netlist (layout 4, netlist 3)"),
    (2, "1 rfnmosHV of 4 fingers of 10 um at L = 0.45 um in the netlist and not in the layout (netlist 3, layout 2)"),
], ids=["one-too-many", "one-too-few"])
def test_instance_count(tmp_path, count, fault):
    assert cross(tmp_path, lambda target: row(target, "rfnmosHV", count, **CROSS)) == [fault]


@pytest.mark.parametrize("parameters, drawn", [
    ({"w": "40u", "l": "0.5u", "ng": "4"}, "4 fingers of 10 um at L = 0.5 um"),
    ({"w": "40.02u", "l": "0.45u", "ng": "4"}, "4 fingers of 10.005 um at L = 0.45 um"),
    ({"w": "39.98u", "l": "0.45u", "ng": "4"}, "4 fingers of 9.995 um at L = 0.45 um"),
], ids=["length", "wider-finger", "narrower-finger"])
def test_length_or_finger_width_differs(tmp_path, parameters, drawn):
    def draw(target):
        row(target, "rfnmosHV", 2, **CROSS)
        row(target, "rfnmosHV", 1, y=20.0, **parameters)

    assert cross(tmp_path, draw) == [
        "1 rfnmosHV of 4 fingers of 10 um at L = 0.45 um in the netlist and not in the layout (netlist 3, layout 2)",
        f"1 rfnmosHV of {drawn} in the layout and not in the netlist (layout 1, netlist 0)",
    ]


def test_m_in_the_netlist_fails(tmp_path):
    target = canvas("cross_3x4_m2")
    row(target, "rfnmosHV", 3, **CROSS)
    faults = check("cross_3x4_m2", write(target, tmp_path / "gds"), CASES)
    assert len(faults) == 1
    assert faults[0].endswith("cross_3x4_m2.spice:4: m=2, while every device must be drawn and netlisted as its own instance")


def test_bare_channel_outside_any_pcell_fails(tmp_path):
    def draw(target):
        row(target, "rfnmosHV", 3, **CROSS)
        target.rect("Activ", box(0.0, -10.0, 2.0, -8.0))
        target.rect("GatPoly", box(0.9, -10.5, 1.1, -7.5))

    assert cross(tmp_path, draw) == ["1 channel of gate poly over active outside every kit MOS PCell, the first at (1, -9) um"]


def test_parent_poly_over_a_pcell_source_fails(tmp_path):
    def draw(target):
        cell = row(target, "rfnmosHV", 3, **CROSS)
        active = target.local(cell, (1, 0))[0]  # the channel's active, drawn before the ring
        target.rect("GatPoly", box(active.left - 0.5, active.bottom + 0.05, active.right + 0.5, active.bottom + 0.25))

    faults = cross(tmp_path, draw)
    assert len(faults) == 1 and faults[0].startswith("1 channel of gate poly over active outside every kit MOS PCell")


def test_a_cell_named_like_a_pcell_is_not_one(tmp_path):
    def draw(target):
        row(target, "rfnmosHV", 2, **CROSS)
        variant = target.pcell("rfnmosHV", **CROSS)
        copy = target.layout.create_cell("rfnmosHV_copy")
        copy.copy_shapes(variant)
        target.place(copy, 0.0, 30.0)
        target.layout.rename_cell(copy.cell_index(), "rfnmosHV$9")

    faults = cross(tmp_path, draw)
    assert faults[0].startswith("4 channels of gate poly over active outside every kit MOS PCell, the first at (")
    assert faults[1:] == [
        "1 rfnmosHV of 4 fingers of 10 um at L = 0.45 um in the netlist and not in the layout (netlist 3, layout 2)"]


def test_magnified_instance_fails(tmp_path):
    def draw(target):
        cell = row(target, "rfnmosHV", 2, **CROSS)
        target.cell.insert(db.DCellInstArray(cell.cell_index(), db.DCplxTrans(2, 0, False, 0.0, 30.0)))

    assert cross(tmp_path, draw) == [
        "rfnmosHV (rfnmosHV) at (0, 30) um: placed at magnification 2 and 0 degrees",
        "1 rfnmosHV of 4 fingers of 10 um at L = 0.45 um in the netlist and not in the layout (netlist 3, layout 2)",
    ]


def test_overlapping_instances_fail(tmp_path):
    def draw(target):
        cell = row(target, "rfnmosHV", 2, **CROSS)
        target.place(cell, 0.0, 0.0)

    assert cross(tmp_path, draw) == ["channels of MOS instances overlap"]


# NAME AGAINST GEOMETRY

def test_rfnmoshv_without_thick_oxide_fails(tmp_path):
    def draw(target):
        cell = row(target, "rfnmosHV", 3, **CROSS)
        cell.shapes(layer(cell, 44)).clear()

    faults = cross(tmp_path, draw)
    assert len(faults) == 3 and all("(rfnmosHV) at" in fault and fault.endswith("a channel outside ThickGateOx")
                                    for fault in faults)


def test_rfnmos_under_thick_oxide_fails(tmp_path):
    target = canvas("pair_half")
    cell = row(target, "rfnmos", 2, w="4u", l="0.13u", ng="2")
    target.cell.shapes(target.layout.layer(44, 0)).insert(cell.dbbox())  # over the first instance
    faults = check("pair_half", write(target, tmp_path / "gds"), CASES)
    assert faults == ["rfnmos (rfnmos) at (0, 0) um: a channel under ThickGateOx"]


def test_rf_pcell_without_its_ring_fails(tmp_path):
    def draw(target):
        cell = row(target, "rfnmosHV", 3, **CROSS)
        active = db.Region(cell.shapes(layer(cell, 1)))
        channels = active & db.Region(cell.shapes(layer(cell, 5)))
        cell.shapes(layer(cell, 1)).clear()
        cell.shapes(layer(cell, 1)).insert(active.interacting(channels))

    faults = cross(tmp_path, draw)
    assert faults[0] == "rfnmosHV (rfnmosHV): no substrate ring of its own, which the rf PCells draw"
    assert faults[1:] == [
        "3 rfnmosHV of 4 fingers of 10 um at L = 0.45 um in the netlist and not in the layout (netlist 3, layout 0)"]


def test_pcell_with_a_finger_less_than_its_parameters_fails(tmp_path):
    def draw(target):
        cell = row(target, "nmosHV", 3, **CROSS)
        poly = layer(cell, 5)
        fingers = sorted((shape.box for shape in cell.shapes(poly).each()), key=lambda finger: finger.left)
        cell.shapes(poly).clear()
        for finger in fingers[:3]:
            cell.shapes(poly).insert(finger)

    faults = cross(tmp_path, draw)
    assert faults[0] == ("nmosHV (nmosHV): PCell parameters ng=4 w=40u disagree with the drawn "
                         "nmosHV of 3 fingers of 10 um at L = 0.45 um")


def edited_nmoshv(tmp_path, edit):
    """cross_3x4 drawn as nmosHV, whose variant cell is changed by edit(cell, fingers)."""
    def draw(target):
        cell = row(target, "nmosHV", 3, **CROSS)
        fingers = sorted((shape.box for shape in cell.shapes(layer(cell, 5)).each()), key=lambda finger: finger.left)
        edit(cell, fingers)

    return cross(tmp_path, draw)


@pytest.mark.parametrize("which", [0, -1], ids=["first", "last"])
def test_fingers_of_unequal_length_fail(tmp_path, which):
    def edit(cell, fingers):
        cell.shapes(layer(cell, 5)).insert(fingers[which].enlarged(db.Vector(50, 0)))

    assert edited_nmoshv(tmp_path, edit)[0] == "nmosHV (nmosHV): fingers of unequal size (10 x 0.45, 10 x 0.55 um)"


def test_gate_that_is_not_a_rectangle_across_the_active_fails(tmp_path):
    def edit(cell, fingers):
        finger = fingers[1]
        cell.shapes(layer(cell, 5)).insert(db.Box(finger.right, finger.bottom, finger.right + 100, finger.center().y))

    faults = edited_nmoshv(tmp_path, edit)
    assert faults[0].startswith("nmosHV (nmosHV): the channel at (")
    assert faults[0].endswith("is not a plain gate (a rectangle with source and drain on two opposite sides)")


def test_pcell_without_a_gate_fails(tmp_path):
    assert edited_nmoshv(tmp_path, lambda cell, fingers: cell.shapes(layer(cell, 5)).clear())[0] == \
        "nmosHV (nmosHV): no gate poly over active"


def test_plain_pcell_with_a_ring_of_its_own_fails(tmp_path):
    def edit(cell, fingers):
        outline = cell.bbox().enlarged(db.Vector(500, 500))
        ring = db.Region(outline.enlarged(db.Vector(300, 300))) - db.Region(outline)
        cell.shapes(layer(cell, 1)).insert(ring)
        cell.shapes(layer(cell, 14)).insert(ring.sized(100))

    assert edited_nmoshv(tmp_path, edit)[0] == \
        "nmosHV (nmosHV): a substrate ring of its own, which only the rf PCells draw"


@pytest.mark.parametrize("parameter, value", [("m", "2"), ("rfmode", 0)])
def test_pcell_parameter_that_the_geometry_does_not_show_fails(tmp_path, parameter, value):
    def draw(target):
        row(target, "rfnmosHV", 2, **CROSS)
        row(target, "rfnmosHV", 1, y=20.0, **CROSS, **{parameter: value})

    faults = cross(tmp_path, draw)
    assert faults[0] == (f"rfnmosHV$1 (rfnmosHV): PCell parameters {parameter}={value} disagree with the drawn "
                         "rfnmosHV of 4 fingers of 10 um at L = 0.45 um")
    assert faults[1:] == [
        "1 rfnmosHV of 4 fingers of 10 um at L = 0.45 um in the netlist and not in the layout (netlist 3, layout 2)"]


# INPUTS THAT CAN'T BE READ

def test_missing_gds_fails(tmp_path):
    with pytest.raises(CheckError, match=r"no layout .*cross_3x4\.gds"):
        check("cross_3x4", tmp_path, CASES)


@pytest.mark.parametrize("data", [
    b"",
    b"this is a netlist, not a stream\n" * 20,
    b"\x00\x06\x00\x02\x02\x58" + b"\xff" * 40,
], ids=["empty", "text", "header-then-garbage"])
def test_garbled_gds_fails(tmp_path, data):
    (tmp_path / "cross_3x4.gds").write_bytes(data)
    with pytest.raises(CheckError, match="not a GDS stream"):
        check("cross_3x4", tmp_path, CASES)


def test_truncated_gds_fails(tmp_path):
    target = canvas("cross_3x4")
    row(target, "rfnmosHV", 3, **CROSS)
    path = write(target, tmp_path) / "cross_3x4.gds"
    path.write_bytes(path.read_bytes()[:-4])
    with pytest.raises(CheckError, match="not a GDS stream"):
        check("cross_3x4", tmp_path, CASES)


def test_gds_without_the_cell_fails(tmp_path):
    target = canvas("other")
    row(target, "rfnmosHV", 3, **CROSS)
    write(target, tmp_path)
    (tmp_path / "other.gds").rename(tmp_path / "cross_3x4.gds")
    with pytest.raises(CheckError, match=r"no cell cross_3x4 in .*cross_3x4\.gds"):
        check("cross_3x4", tmp_path, CASES)


def test_missing_netlist_fails(tmp_path):
    target = canvas("absent")
    row(target, "rfnmosHV", 1, **CROSS)
    with pytest.raises(CheckError, match=r"no netlist .*absent\.spice"):
        check("absent", write(target, tmp_path), CASES)


def test_unparsed_netlist_line_fails(tmp_path):
    with pytest.raises(CheckError, match=r"unparsed\.spice:4: unparsed line: M2 d g s vss"):
        check("unparsed", tmp_path, CASES)


def test_unknown_subckt_fails(tmp_path):
    with pytest.raises(CheckError, match=r"unknown_subckt\.spice:4: unknown subckt nowhere"):
        check("unknown_subckt", tmp_path, CASES)


@pytest.mark.parametrize("old, new, message", [
    ("ng=4 rfmode=1 pre_layout=1\nXM4_3", "ng=4.0 rfmode=1 pre_layout=1\nXM4_3", "unparsed w, l or ng"),
    ("w=40e-6 l=0.45e-6 ng=4 rfmode=1 pre_layout=1\nXM4_3", "w=40x l=0.45e-6 ng=4 rfmode=1 pre_layout=1\nXM4_3",
     "unparsed w, l or ng"),
    ("rfmode=1 pre_layout=1\nXM4_3", "rfmode=2 pre_layout=1\nXM4_3", "rfmode=2, not 0 or 1"),
    ("pre_layout=1\nXM4_3", "pre_layout=1 as=1e-12\nXM4_3", "unknown parameter as"),
    ("l=0.45e-6 ng=4 rfmode=1 pre_layout=1\nXM4_3", "ng=4 rfmode=1 pre_layout=1\nXM4_3", "without l"),
    ("XM4_2 tkp tkn ifa vss", "XM4_2 tkp tkn vss", "has 4 terminals, got 3"),
    ("XM4_2", "XM4_1", "instance XM4_1 given twice"),
    ("w=40e-6 l=0.45e-6 ng=4 rfmode=1 pre_layout=1\nXM4_3", "w = 40e-6 l=0.45e-6 ng=4 rfmode=1 pre_layout=1\nXM4_3",
     "unparsed line"),
    ("pre_layout=1\nXM4_3", "\n+ pre_layout=1\nXM4_3", "unparsed line: \\+ pre_layout=1"),
    (".ends", "", "no complete .subckt cross_3x4"),
    (".ends", ".ends other", "unparsed line: .ends other"),
    (".ends", ".ends\n.subckt more a b\n.ends", "unparsed line: .subckt more"),
    (".subckt cross_3x4", ".subckt other", "subckt other in the file of cross_3x4"),
], ids=["ng-float", "w-garbled", "rfmode-2", "unknown-parameter", "no-l", "three-nodes", "name-twice",
        "spaced-equals", "continuation", "no-ends", "ends-other", "second-subckt", "other-subckt"])
def test_garbled_netlist_fails(tmp_path, old, new, message):
    text = (CASES / "cross_3x4.spice").read_text()
    assert text.count(old) == 1, old
    (tmp_path / "cross_3x4.spice").write_text(text.replace(old, new))
    target = canvas("cross_3x4")
    row(target, "rfnmosHV", 3, **CROSS)
    with pytest.raises(CheckError, match=message):
        check("cross_3x4", write(target, tmp_path / "gds"), tmp_path)


def test_subckt_that_instantiates_itself_fails(tmp_path):
    text = (CASES / "pair_half.spice").read_text().replace(".ends", "Xagain if gate other vss pair_half\n.ends")
    (tmp_path / "pair_half.spice").write_text(text)
    with pytest.raises(CheckError, match="pair_half instantiates itself"):
        check("pair_half", tmp_path, tmp_path)


def test_subckt_port_count_is_checked(tmp_path):
    shutil.copy(CASES / "pair_half.spice", tmp_path)
    text = (CASES / "pair_top.spice").read_text().replace("Xleft ifa tkp tkn vss", "Xleft ifa tkp vss")
    (tmp_path / "pair_top.spice").write_text(text)
    with pytest.raises(CheckError, match="pair_half has 4 ports, got 3"):
        check("pair_top", tmp_path, tmp_path)


def test_subckt_instance_parameters(tmp_path):
    target = canvas("pair_top")
    half = Canvas(target.layout, "pair_half")
    row(half, "rfnmos", 2, w="4u", l="0.13u", ng="2")
    for mirror in (0, db.DTrans.M90):
        target.cell.insert(db.DCellInstArray(half.cell.cell_index(), db.DTrans(mirror, 0.0, 0.0)))
    row(target, "rfnmosHV", 1, y=20.0, w="20u", l="0.45u", ng="2")
    write(target, tmp_path / "gds")
    shutil.copy(CASES / "pair_half.spice", tmp_path)
    text = (CASES / "pair_top.spice").read_text()

    (tmp_path / "pair_top.spice").write_text(text.replace("pair_half\nXright", "pair_half m=2\nXright"))
    faults = check("pair_top", tmp_path / "gds", tmp_path)
    assert len(faults) == 1 and faults[0].endswith("pair_top.spice:3: m=2, while every device must be drawn and "
                                                   "netlisted as its own instance")

    (tmp_path / "pair_top.spice").write_text(text.replace("pair_half\nXright", "pair_half w=1e-6\nXright"))
    with pytest.raises(CheckError, match="unknown parameter w of pair_half"):
        check("pair_top", tmp_path / "gds", tmp_path)


# DEFAULT DESIGN

def test_default_design_passes(tmp_path):
    design = load(LMV)
    for folder, files in (("gds", layout.streams(design)), ("cells", netlist.texts(design))):
        (tmp_path / folder).mkdir()
        for name, data in files.items():
            (tmp_path / folder / name).write_bytes(data)
    for name in layout.CELLS:
        assert check(name, tmp_path / "gds", tmp_path / "cells") == [], name


# COMMAND

def test_command_prints_a_line_a_cell(tmp_path, capsys):
    target = canvas("cross_3x4")
    row(target, "rfnmosHV", 3, **CROSS)
    write(target, tmp_path)
    target = canvas("varactor_36x1")
    row(target, "rfnmosHV", 1, w="360u", l="0.45u", ng="36")
    write(target, tmp_path)

    assert main(["check", "--gds", str(tmp_path), "--cells", str(CASES), "cross_3x4"]) == 0
    assert capsys.readouterr().out == "cross_3x4: pass\n"

    assert main(["check", "--gds", str(tmp_path), "--cells", str(CASES), "cross_3x4", "varactor_36x1", "mixed"]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "cross_3x4: pass"
    assert lines[1].startswith("varactor_36x1: 36 rfnmosHV of 1 finger")
    assert lines[2].startswith("varactor_36x1: 1 rfnmosHV of 36 fingers")
    assert lines[3].startswith("mixed: not checked: no layout ") and len(lines) == 4


def test_command_checks_every_cell_by_default(tmp_path, capsys):
    assert main(["check", "--gds", str(tmp_path / "gds"), "--cells", str(tmp_path / "cells")]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(":")[0] for line in lines] == list(layout.CELLS)
    assert all(": not checked: no netlist " in line for line in lines)


def test_command_reports_a_crash(tmp_path, capsys, monkeypatch):
    def crash(name, gds, cells):
        raise ZeroDivisionError("division by zero")

    monkeypatch.setattr("mamlog.layout.check.check", crash)
    assert main(["check", "--gds", str(tmp_path), "--cells", str(CASES), "cross_3x4"]) == 1
    assert capsys.readouterr().out == "cross_3x4: not checked: ZeroDivisionError: division by zero\n"


def test_command_needs_both_folders(capsys):
    with pytest.raises(SystemExit) as stop:
        main(["check", "--gds", "build/gds"])
    assert stop.value.code == 2
    assert "--cells" in capsys.readouterr().err


def test_make_test_checks_every_build():
    makefile = (ROOT / "Makefile").read_text()
    test = makefile.split("\ntest: build\n", 1)[1].splitlines()
    assert test[0] == "\t$(MAMLOG) check --gds build/gds --cells build/cells"
    edge = makefile.split("\nedge-%:\n", 1)[1].splitlines()
    assert edge[1] == "\t$(MAMLOG) check --gds build/edges/$*/gds --cells build/edges/$*/cells"
