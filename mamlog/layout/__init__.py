from pathlib import Path

import klayout.db as db

from mamlog import files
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


def streams(design):
    """The GDS of each cell, holding the cell and everything below it, keyed by file name."""
    layout, drawn = draw(design)
    found = {}
    for name, cell in drawn.items():
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        options.gds2_write_timestamps = False
        options.select_cell(cell.cell_index())
        try:
            found[f"{name}.gds"] = layout.write_bytes(options)
        except RuntimeError as error:
            raise files.WriteError(f"cannot write {name}.gds: {' '.join(str(error).split())}") from error
    return found


def write(design, folder):
    """One GDS for each cell; nothing is written unless every cell is drawn and streamed."""
    folder = Path(folder)
    return files.write({folder / name: data for name, data in streams(design).items()})
