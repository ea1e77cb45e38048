import pathlib

import klayout.db as db
import pytest

from lipipe import cells
from lipipe.draw import Canvas
from lipipe.rules import layers

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCHEMATICS = ROOT / "cells"

TINY = "tiny"
DBU = 0.001


def draw_tiny(width=1.44):
    """A small row cell: frame, one Metal1 input, the VBN track and a stray Metal1 wire."""
    canvas = Canvas(TINY, width)
    canvas.frame()
    canvas.pin("A", "Metal1", 0.30, 1.00, 0.60, 1.40)
    canvas.metal1(0.90, 1.00, 1.14, 2.20)
    canvas.bias_pin("VBN", 1.02, 1.20)
    return canvas


class Built:
    def __init__(self, name, canvas, gds, cdl):
        self.name = name
        self.canvas = canvas
        self.gds = gds
        self.cdl = cdl


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    """Builds a cell's GDS once per session; the tiny cell takes its schematic from tests/cases."""
    folder = tmp_path_factory.mktemp("gds")
    cache = {}

    def build(name):
        if name not in cache:
            if name == TINY:
                canvas, cdl = draw_tiny(), CASES / "tiny.cdl"
            else:
                canvas, cdl = cells.build(name), SCHEMATICS / f"{name}.cdl"
            gds = folder / f"{name}.gds"
            canvas.write(gds)
            cache[name] = Built(name, canvas, gds, cdl)
        return cache[name]

    return build


# LEF reading

class Macro:
    def __init__(self):
        self.name = None
        self.fields = {}
        self.pins = {}
        self.obstructions = []


def parse_lef(text):
    """One MACRO of our LEF form. Any statement it does not know fails the test."""
    macro = Macro()
    pin = None
    in_port = in_obstruction = False
    layer = None

    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("#"):
            continue
        words = line.rstrip(";").split()
        keyword = words[0]

        if keyword in ("VERSION", "BUSBITCHARS", "DIVIDERCHAR") and macro.name is None:
            continue
        if keyword == "MACRO":
            macro.name = words[1]
        elif keyword in ("CLASS", "ORIGIN", "FOREIGN", "SIZE", "SYMMETRY", "SITE") and pin is None:
            macro.fields[keyword] = " ".join(words[1:])
        elif keyword == "PIN":
            pin = {"name": words[1], "shapes": []}
            macro.pins[words[1]] = pin
        elif keyword in ("DIRECTION", "USE", "SHAPE") and pin is not None and not in_port:
            pin[keyword] = words[1]
        elif keyword == "PORT" and pin is not None:
            in_port, layer = True, None
        elif keyword == "OBS":
            in_obstruction, layer = True, None
        elif keyword == "LAYER" and (in_port or in_obstruction):
            layer = words[1]
        elif keyword in ("RECT", "POLYGON") and layer is not None:
            values = [float(value) for value in words[1:]]
            if keyword == "RECT":
                x1, y1, x2, y2 = values
                shape = db.DPolygon(db.DBox(x1, y1, x2, y2))
            else:
                shape = db.DPolygon([db.DPoint(x, y) for x, y in zip(values[0::2], values[1::2])])
            (pin["shapes"] if in_port else macro.obstructions).append((layer, shape, words[1:]))
        elif keyword == "END" and len(words) == 1 and (in_port or in_obstruction):
            in_port = in_obstruction = False
            layer = None
        elif keyword == "END" and pin is not None and words[1:] == [pin["name"]]:
            pin = None
        elif keyword == "END" and words[1:] in ([macro.name], ["LIBRARY"]):
            continue
        else:
            raise AssertionError(f"LEF line {number} not understood: {raw!r}")
    assert macro.name, "LEF has no MACRO"
    return macro


def region(shapes, layer=None):
    """Region in database units of LEF shapes, or of those on one layer."""
    result = db.Region()
    for shape_layer, shape, _ in shapes:
        if layer is None or shape_layer == layer:
            result.insert(shape.to_itype(DBU))
    return result.merged()


def gds_region(path, cell_name, layer_name):
    layout = db.Layout()
    layout.read(str(path))
    number, datatype = layers()[layer_name]
    index = layout.find_layer(number, datatype)
    result = db.Region()
    if index is not None:
        result = db.Region(layout.cell(cell_name).begin_shapes_rec(index))
    return result.merged()


def gds_labels(path, cell_name, layer_name):
    layout = db.Layout()
    layout.read(str(path))
    number, datatype = layers()[layer_name]
    index = layout.find_layer(number, datatype)
    if index is None:
        return []
    labels = []
    for shape in layout.cell(cell_name).shapes(index).each():
        if shape.is_text():
            labels.append((shape.text.string, db.Point(shape.text.x, shape.text.y)))
    return labels
