import math

import klayout.db as db
import klayout.tl as tl

from mamlog.kit import pcell_library

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
TEXT_DATATYPE = 25
PIN_DATATYPE = 2

# cut, size, space, enclosure; spaces are the array values, wider than the single-cut rules
CUTS = {
    ("Activ", "Metal1"): ("Cont", 0.16, 0.20, 0.07),
    ("Metal1", "Metal2"): ("Via1", 0.19, 0.29, 0.06),
    ("Metal2", "Metal3"): ("Via2", 0.19, 0.29, 0.06),
    ("Metal3", "Metal4"): ("Via3", 0.19, 0.29, 0.06),
    ("Metal4", "Metal5"): ("Via4", 0.19, 0.29, 0.06),
    ("Metal5", "TopMetal1"): ("TopVia1", 0.42, 0.50, 0.45),
    ("TopMetal1", "TopMetal2"): ("TopVia2", 0.90, 1.10, 0.60),
}
ENDLESS_ENCLOSURE = 0.02
MIN_WIDTH = {"Metal1": 0.16, "Metal2": 0.2, "Metal3": 0.2, "Metal4": 0.2, "Metal5": 0.2, "TopMetal1": 1.64, "TopMetal2": 2.0}
GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 6)


def box(x1, y1, x2, y2):
    return db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))


class Placed:
    """An instance in the top cell, with its shapes in the top cell's coordinates."""

    def __init__(self, canvas, instance):
        self.canvas = canvas
        self.instance = instance

    @property
    def cell(self):
        return self.canvas.layout.cell(self.instance.cell_index)

    def shapes(self, layer):
        layout = self.canvas.layout
        found = []
        iterator = self.cell.begin_shapes_rec(layout.layer(*layer))
        while not iterator.at_end():
            shape = iterator.shape()
            if not shape.is_text():
                found.append(shape.dbbox().transformed(iterator.dtrans()).transformed(self.instance.dcplx_trans))
            iterator.next()
        return found

    def pins(self, metal):
        return self.shapes((LAYERS[metal][0], PIN_DATATYPE))

    def bbox(self):
        return self.instance.dbbox()


class Canvas:
    """One top cell in a layout that may hold other generated cells."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def layer(self, name, datatype=None):
        number, default = LAYERS[name]
        return self.layout.layer(number, default if datatype is None else datatype)

    def rect(self, name, area):
        if area.width() <= 0 or area.height() <= 0:
            raise ValueError(f"empty {name} rectangle {area}")
        if min(area.width(), area.height()) < MIN_WIDTH.get(name, 0.0) - 1e-9:
            raise ValueError(f"{name} rectangle {area} is narrower than the layer's {MIN_WIDTH[name]} um")
        self.cell.shapes(self.layer(name)).insert(area)
        return area

    def vwire(self, name, x, y1, y2, width):
        return self.rect(name, box(x - width / 2, y1, x + width / 2, y2))

    def cuts(self, lower, upper, area):
        cut, size, space, margin = CUTS[(lower, upper)]
        pitch = size + space
        across, along = margin, margin
        # Via1 to Via4 need the wide enclosure on two opposite sides only, so a narrow strip
        # takes one row or column with the end caps along it.
        if cut.startswith("Via") and area.height() < size + 2 * margin:
            across = ENDLESS_ENCLOSURE
        elif cut.startswith("Via") and area.width() < size + 2 * margin:
            along = ENDLESS_ENCLOSURE
        columns = math.floor((area.width() - 2 * along + space) / pitch + 1e-9)
        rows = math.floor((area.height() - 2 * across + space) / pitch + 1e-9)
        if columns < 1 or rows < 1:
            raise ValueError(f"{area} is too small for one {cut}")
        x0 = area.center().x - (columns * pitch - space) / 2
        y0 = area.center().y - (rows * pitch - space) / 2
        shapes = self.cell.shapes(self.layer(cut))
        for column in range(columns):
            for row in range(rows):
                x, y = snap(x0 + column * pitch), snap(y0 + row * pitch)
                shapes.insert(db.DBox(x, y, snap(x + size), snap(y + size)))

    def via(self, lower, upper, area):
        """Metal from lower to upper over the whole area, with every cut between."""
        stack = METALS[METALS.index(lower): METALS.index(upper) + 1]
        for metal in stack:
            self.rect(metal, area)
        for below, above in zip(stack, stack[1:]):
            self.cuts(below, above, area)
        return area

    def pcell(self, name, **parameters):
        library = pcell_library()
        declaration = library.layout().pcell_declaration(name)
        values = {parameter.name: parameter.default for parameter in declaration.get_parameters()}
        unknown = set(parameters) - set(values)
        if unknown:
            raise ValueError(f"PCell {name} has no parameter {sorted(unknown)}")
        values.update(parameters)
        # The rf PCells print a warning on stdout for every box they free twice, which would mix
        # with the build's own lines, so KLayout's log is held back while a variant is made.
        verbosity = tl.Logger.verbosity
        tl.Logger.set_verbosity(-1)
        try:
            return self.layout.create_cell(name, "SG13_dev", values)
        finally:
            tl.Logger.set_verbosity(verbosity)

    def local(self, cell, layer):
        """Shapes of a cell on a layer, in the cell's own coordinates."""
        found = []
        iterator = cell.begin_shapes_rec(self.layout.layer(*layer))
        while not iterator.at_end():
            if not iterator.shape().is_text():
                found.append(iterator.shape().dbbox().transformed(iterator.dtrans()))
            iterator.next()
        return found

    def place(self, cell, x=0.0, y=0.0, rotation=0, mirror=False):
        transform = db.DCplxTrans(1, rotation, mirror, snap(x), snap(y))
        return Placed(self, self.cell.insert(db.DCellInstArray(cell.cell_index(), transform)))

    def label(self, net, metal, x, y):
        self.cell.shapes(self.layer(metal, TEXT_DATATYPE)).insert(db.DText(net, snap(x), snap(y)))
