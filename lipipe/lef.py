"""LEF abstracts of the row cells, read from their drawn GDS.

The pins are the shapes on the pin layers together with their labels, and every other
piece of Metal1 to Metal3 becomes an obstruction on its layer, so the abstract says what
was drawn and not what a generator meant to draw. Pin directions come from the
schematic's PININFO line.
"""

import pathlib

import klayout.db as db

from lipipe import template
from lipipe.rules import layers

METALS = ("Metal1", "Metal2", "Metal3")
RAILS = {"VDD": "POWER", "VSS": "GROUND"}
DIRECTIONS = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}


class LefError(ValueError):
    pass


# schematic ports

def read_pininfo(cdl_path, cell):
    """Port order and PININFO letters of one subcircuit, as {net: letter}."""
    text = pathlib.Path(cdl_path).read_text()
    lines = text.splitlines()
    ports = None
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].upper() == ".SUBCKT" and words[1] == cell:
            ports = words[2:]
            body = lines[index + 1:]
            break
    if ports is None:
        raise LefError(f"{cdl_path}: no .SUBCKT {cell}")

    info = {}
    for line in body:
        if line.upper().startswith(".ENDS"):
            break
        if line.upper().startswith("*.PININFO"):
            for item in line.split()[1:]:
                net, _, letter = item.partition(":")
                if letter not in DIRECTIONS:
                    raise LefError(f"{cdl_path}: PININFO item '{item}' of {cell} is not NET:I, NET:O or NET:B")
                info[net] = letter
    if not info:
        raise LefError(f"{cdl_path}: {cell} has no *.PININFO line")
    if sorted(info) != sorted(ports):
        raise LefError(f"{cdl_path}: PININFO of {cell} names {' '.join(info)}, "
                       f"but the subcircuit's ports are {' '.join(ports)}")
    return {net: info[net] for net in ports}


# layout reading

def _layer_index(layout, name):
    number, datatype = layers()[name]
    return layout.layer(number, datatype)


def _region(cell, index):
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def _labels(cell, index):
    found = []
    shapes = cell.begin_shapes_rec(index)
    while not shapes.at_end():
        shape = shapes.shape()
        if shape.is_text():
            text = shape.text.transformed(shapes.trans())
            found.append((text.string, db.Point(text.x, text.y)))
        shapes.next()
    return found


def _where(box, dbu):
    return f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}; {box.right * dbu:.3f}, {box.top * dbu:.3f})"


def read_layout(gds_path, cell_name):
    """Width, height, pins {net: {metal: Region}}, obstructions {metal: Region} and dbu of a drawn cell."""
    layout = db.Layout()
    try:
        layout.read(str(gds_path))
    except RuntimeError as error:
        raise LefError(f"{gds_path}: cannot be read ({error})") from None
    cell = layout.cell(cell_name)
    if cell is None:
        raise LefError(f"{gds_path}: no cell {cell_name}")
    dbu = layout.dbu

    outline = _region(cell, _layer_index(layout, template.OUTLINE_LAYER))
    if outline.count() != 1 or not outline[0].is_box():
        raise LefError(f"{gds_path}: {cell_name} needs one prBoundary box, found {outline.count()} shapes")
    box = outline.bbox()
    if box.left != 0 or box.bottom != 0:
        raise LefError(f"{gds_path}: prBoundary of {cell_name} starts at {_where(box, dbu)}, not at 0, 0")
    width, height = round(box.width() * dbu, 3), round(box.height() * dbu, 3)
    if abs(height - template.HEIGHT) > 1e-6:
        raise LefError(f"{gds_path}: {cell_name} is {height} um high, the row is {template.HEIGHT} um")
    try:
        template.check_width(width)
    except ValueError as error:
        raise LefError(f"{gds_path}: {cell_name}: {error}") from None

    pins, obstructions = {}, {}
    for metal in METALS:
        metal_region = _region(cell, _layer_index(layout, metal))
        pin_region = _region(cell, _layer_index(layout, metal + ".pin"))
        labels = _labels(cell, _layer_index(layout, metal + ".pin.text"))
        text_layer = "{}/{}".format(*layers()[metal + ".pin.text"])

        uncovered = pin_region - metal_region
        if not uncovered.is_empty():
            raise LefError(f"{gds_path}: {metal}.pin shape at {_where(uncovered.bbox(), dbu)} "
                           f"is not on {metal}")

        # each pin shape takes the one net named by the labels on it
        used = set()
        for polygon in pin_region.each():
            names = set()
            for number, (name, point) in enumerate(labels):
                if polygon.inside(point):
                    names.add(name)
                    used.add(number)
            where = _where(polygon.bbox(), dbu)
            if not names:
                raise LefError(f"{gds_path}: {metal}.pin shape at {where} has no label on {text_layer}")
            if len(names) > 1:
                raise LefError(f"{gds_path}: {metal}.pin shape at {where} has labels "
                               f"{', '.join(sorted(names))}")
            net = names.pop()
            pins.setdefault(net, {}).setdefault(metal, db.Region()).insert(polygon)

        for number, (name, point) in enumerate(labels):
            if number not in used:
                raise LefError(f"{gds_path}: label '{name}' on {text_layer} at "
                               f"({point.x * dbu:.3f}, {point.y * dbu:.3f}) lies on no {metal}.pin shape")
        for piece in metal_region.each():
            nets = sorted(net for net, regions in pins.items()
                          if metal in regions and not regions[metal].interacting(db.Region(piece)).is_empty())
            if len(nets) > 1:
                raise LefError(f"{gds_path}: {metal} shape at {_where(piece.bbox(), dbu)} joins the pins "
                               f"{', '.join(nets)}")

        rest = metal_region - pin_region
        if not rest.is_empty():
            obstructions[metal] = rest.merged()

    return width, height, pins, obstructions, dbu


# LEF text

def _number(value):
    return f"{value:.3f}"


def _shapes(region, dbu, indent):
    """RECT lines, or POLYGON lines for pieces that are not boxes, in a fixed order."""
    pieces = []
    for polygon in region.each():
        pieces.extend(polygon.decompose_convex(db.Polygon.PO_any))
    lines = []
    for piece in sorted(pieces, key=lambda p: (p.bbox().bottom, p.bbox().left, p.bbox().top, p.bbox().right)):
        if piece.is_box():
            box = piece.bbox()
            values = (box.left, box.bottom, box.right, box.top)
            lines.append(f"{indent}RECT {' '.join(_number(v * dbu) for v in values)} ;")
        else:
            values = [coordinate for point in piece.each_point() for coordinate in (point.x, point.y)]
            lines.append(f"{indent}POLYGON {' '.join(_number(v * dbu) for v in values)} ;")
    return lines


def _use(net):
    if net in RAILS:
        return RAILS[net]
    if net in template.BIAS_TRACKS:
        return "ANALOG"
    return "SIGNAL"


def abstract(gds_path, cdl_path, cell_name):
    """The LEF text of one cell."""
    directions = read_pininfo(cdl_path, cell_name)
    width, height, pins, obstructions, dbu = read_layout(gds_path, cell_name)

    missing = [net for net in directions if net not in pins]
    if missing:
        raise LefError(f"{gds_path}: {cell_name} has no pin shape for {', '.join(missing)}")
    extra = sorted(net for net in pins if net not in directions)
    if extra:
        raise LefError(f"{gds_path}: pins {', '.join(extra)} of {cell_name} are not ports in {cdl_path}")

    lines = [
        f"# Generated by python -m lipipe lef from {pathlib.Path(gds_path).name} and {pathlib.Path(cdl_path).name}.",
        "# Changes made here are lost on the next run.",
        "",
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {cell_name}",
        "  CLASS CORE ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {cell_name} 0 0 ;",
        f"  SIZE {_number(width)} BY {_number(height)} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {template.SITE} ;",
    ]

    for net, letter in directions.items():
        direction = "INOUT" if net in RAILS else DIRECTIONS[letter]
        lines += [f"  PIN {net}", f"    DIRECTION {direction} ;", f"    USE {_use(net)} ;"]
        if net in RAILS:
            lines.append("    SHAPE ABUTMENT ;")
        lines.append("    PORT")
        for metal in METALS:
            if metal in pins[net]:
                lines.append(f"      LAYER {metal} ;")
                lines += _shapes(pins[net][metal], dbu, "        ")
        lines += ["    END", f"  END {net}"]

    if obstructions:
        lines.append("  OBS")
        for metal in METALS:
            if metal in obstructions:
                lines.append(f"    LAYER {metal} ;")
                lines += _shapes(obstructions[metal], dbu, "      ")
        lines.append("  END")

    lines += [f"END {cell_name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def write_lef(gds_path, cdl_path, cell_name, out_path):
    text = abstract(gds_path, cdl_path, cell_name)
    out_path = pathlib.Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    out_path.write_text(text)
    return out_path
