from pathlib import Path

import klayout.db as db

from mamlog.kit import kit_root
from mamlog.layout import cells

CELLS = ("lmv_gm", "lmv_core")


def draw(design):
    """Every cell of the design in one layout, keyed by name."""
    kit_root(design.kit)
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    gm, gm_ports = cells.lmv_gm(layout, design.lmv_gm)
    core = cells.lmv_core(layout, design.lmv_core, gm, gm_ports)
    return layout, {"lmv_gm": gm, "lmv_core": core}


def write(design, folder):
    """One GDS for each cell, holding the cell and everything below it."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    layout, drawn = draw(design)
    written = []
    for name, cell in drawn.items():
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        options.gds2_write_timestamps = False
        options.select_cell(cell.cell_index())
        path = folder / f"{name}.gds"
        layout.write(str(path), options)
        written.append(path)
    return written
