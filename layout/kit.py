"""SG13G2 layout kit"""

import os
import sys
import xml.etree.ElementTree as tree
from pathlib import Path

import klayout.db as db

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
KLAYOUT = PDK / "libs.tech" / "klayout"
PRIMITIVES = PDK / "libs.ref" / "sg13g2_pr" / "gds" / "sg13g2_pr.gds"
ROOT = Path(__file__).resolve().parent.parent

# Load the kit's PCell library
os.environ.setdefault("KLAYOUT_PATH", str(KLAYOUT))
sys.path += [str(KLAYOUT / "python"), str(KLAYOUT / "python" / "pycell4klayout-api" / "source" / "python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

if "sg13g2" not in db.Technology.technology_names():
    technology = db.Technology()
    technology.load(str(KLAYOUT / "tech" / "sg13g2.lyt"))
    db.Technology.register_technology(technology)


def layer_table():
    """Map 'Metal1.drawing' and the like to (layer, datatype) from the kit's layer properties."""
    table = {}
    for entry in tree.parse(KLAYOUT / "tech" / "sg13g2.lyp").iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if name and source and "/" in source:
            layer, datatype = source.split("@")[0].split("/")
            table[name.strip()] = (int(layer), int(datatype))
    return table


LAYERS = layer_table()


def snap(value, grid=0.005):
    """A coordinate in um on the grid, 5 nm by default."""
    return round(value / grid) * grid


def move(instance, dx, dy):
    """Shift a placed instance by a step in um, snapped to 5 nm."""
    instance.transform(db.DTrans(db.DVector(snap(dx), snap(dy))))


def micron(value):
    """'2u', '0.5u' or a plain number of um, as a float in um."""
    if isinstance(value, str):
        return float(value.rstrip("u")) if value.endswith("u") else float(value) * 1e6
    return float(value)


class Cell:
    """One top cell drawn in um, with kit PCells and the fixed npn13G2."""

    def __init__(self, name, layout=None):
        """A new cell, in a layout of its own or in another Cell's layout (to place that cell in it)."""
        if layout is None:
            layout = db.Layout()
            layout.technology_name = "sg13g2"
            layout.dbu = 0.001
        self.layout = layout
        self.top = self.layout.create_cell(name)
        self.library = db.Library.library_by_name("SG13_dev")
        self.npn_cell = None

    def layer(self, name):
        """A layer index by name: 'Metal1' (drawing), 'Metal1.pin' or 'Metal1.text'."""
        if "." not in name:
            name += ".drawing"
        if name not in LAYERS:
            raise KeyError(f"layer {name} is not in the kit's layer table")
        return self.layout.layer(*LAYERS[name])

    def place(self, cell_index, x, y, rotation=0, mirror=False):
        transform = db.DTrans(rotation // 90, mirror, db.DVector(x, y))
        return self.top.insert(db.DCellInstArray(cell_index, transform))

    def device(self, pcell, x=0, y=0, rotation=0, mirror=False, **parameters):
        """Place a PCell of SG13_dev; parameters are given as the kit's strings ('2u')."""
        declaration = self.library.layout().pcell_declaration(pcell)
        if declaration is None:
            raise KeyError(f"SG13_dev has no PCell {pcell}")
        values = {item.name: item.default for item in declaration.get_parameters()}
        unknown = set(parameters) - set(values)
        if unknown:
            raise KeyError(f"{pcell} has no parameter {', '.join(sorted(unknown))}")
        values.update(parameters)
        variant = self.layout.add_pcell_variant(self.library, declaration.id(), values)
        return self.place(variant, x, y, rotation, mirror)

    def npn(self, x=0, y=0, rotation=0, mirror=False):
        """Place the kit's fixed npn13G2 (Nx = 1): emitter on Metal2 at the origin,
        base strip at (0, -1.14) and collector strip at (0, 1.13) on Metal1."""
        if self.npn_cell is None:
            primitives = db.Layout()
            primitives.read(str(PRIMITIVES))
            self.npn_cell = self.layout.create_cell("npn13G2")
            self.npn_cell.copy_tree(primitives.cell("npn13G2"))
        return self.place(self.npn_cell.cell_index(), x, y, rotation, mirror)

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layer(layer)).insert(db.DBox(x1, y1, x2, y2))
        return db.DBox(x1, y1, x2, y2)

    def path(self, layer, points, width):
        """A wire through (x, y) points, ends extended by half its width."""
        wire = db.DPath([db.DPoint(x, y) for x, y in points], width, width / 2, width / 2)
        self.top.shapes(self.layer(layer)).insert(wire)
        return wire

    def label(self, metal, text, x, y):
        """A port label on the metal's text purpose, over that metal of the terminal."""
        self.top.shapes(self.layer(metal + ".text")).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    def bounds(self, instance, layer):
        """Bounding box in um of an instance's shapes on one layer."""
        index = self.layer(layer)
        region = db.Region(instance.cell.begin_shapes_rec(index)).transformed(instance.trans)
        return region.bbox().to_dtype(self.layout.dbu)

    def pieces(self, instance, layer):
        """Bounding boxes in um of an instance's separate pieces on one layer, bottom left first."""
        index = self.layer(layer)
        region = db.Region(instance.cell.begin_shapes_rec(index)).transformed(instance.trans).merged()
        boxes = [polygon.bbox().to_dtype(self.layout.dbu) for polygon in region.each()]
        return sorted(boxes, key=lambda box: (box.bottom, box.left))

    def write(self, path):
        """Delete stray top cells and write the GDS."""
        for cell in list(self.layout.top_cells()):
            if cell.cell_index() != self.top.cell_index():
                cell.prune_cell()
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))
        print(f"{self.top.name}: wrote {path}")
        return path
