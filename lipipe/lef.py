"""LEF abstracts of the row cells, read from their drawn GDS.

The pins are the shapes on the pin layers together with their labels, and every other
piece of Metal1 to Metal3 becomes an obstruction on its layer, so the abstract says what
was drawn and not what a generator meant to draw. Pin directions come from the
schematic's PININFO line. The antenna areas of each pin are measured on the drawn layout
too, and a signal pin that offers the router no vertical Metal2 track is refused.
"""

import pathlib
from dataclasses import dataclass

import klayout.db as db

from lipipe import template
from lipipe.rules import layers, rules

METALS = ("Metal1", "Metal2", "Metal3")
RAILS = {"VDD": "POWER", "VSS": "GROUND"}
DIRECTIONS = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}

# the kit's LEF names this model for its thin-oxide gates
ANTENNA_MODEL = "OXIDE1"

# layers a net runs on above the diffusion, each joined to the next
CONDUCTORS = ("GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3")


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
    return _read(gds_path, cell_name)[2:]


def _read(gds_path, cell_name):
    """The layout and cell as read, then what read_layout returns."""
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

    return layout, cell, width, height, pins, obstructions, dbu


# antenna areas

@dataclass(frozen=True)
class Antenna:
    gate: float
    diffusion: float


def _antenna(layout, cell, width, height, pins, dbu):
    """Antenna areas of each pin. The pins must be read before, because the cell is flattened here."""
    cell.flatten(True)
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))

    # a layer missing from the GDS stays empty, so the pins it would join reach nothing
    drawn = {}
    for name in ("Activ",) + CONDUCTORS:
        index = layout.find_layer(*layers()[name])
        drawn[name] = extractor.make_layer(index, name) if index is not None else extractor.make_layer(name)

    # source and drain diffusion inside the outline, without the tap strips under the rails
    outline = db.Box(0, 0, round(width / dbu), round(height / dbu))
    rails = db.Region()
    for low, high in (template.VSS_RAIL, template.VDD_RAIL):
        rails.insert(db.Box(outline.left, round(low / dbu), outline.right, round(high / dbu)))
    diffusion = (drawn["Activ"] - drawn["GatPoly"]) & db.Region(outline) - rails
    extractor.register(diffusion, "diffusion")

    # connectivity
    for name in CONDUCTORS:
        extractor.connect(drawn[name])
    extractor.connect(diffusion)
    extractor.connect(diffusion, drawn["Cont"])
    for lower, upper in zip(CONDUCTORS, CONDUCTORS[1:]):
        extractor.connect(drawn[lower], drawn[upper])
    extractor.extract_netlist()
    top = extractor.netlist().top_circuit()
    nets = list(top.each_net()) if top is not None else []

    # A pin of several pieces takes every net that one of its pieces touches,
    # because the router joins the pieces outside the cell.
    areas = {}
    for net, shapes in pins.items():
        poly, sources = db.Region(), db.Region()
        for candidate in nets:
            if any(not extractor.shapes_of_net(candidate, drawn[metal]).interacting(region).is_empty()
                   for metal, region in shapes.items()):
                poly += extractor.shapes_of_net(candidate, drawn["GatPoly"])
                sources += extractor.shapes_of_net(candidate, diffusion)
        gate = (poly & drawn["Activ"]).merged().area()
        areas[net] = Antenna(round(gate * dbu * dbu, 6), round(sources.merged().area() * dbu * dbu, 6))
    return areas


def antenna_areas(gds_path, cell_name):
    """{net: Antenna} in um2: the gate (GatPoly over Activ) and source/drain area each pin reaches."""
    layout, cell, width, height, pins, _, dbu = _read(gds_path, cell_name)
    return _antenna(layout, cell, width, height, pins, dbu)


# Metal2 tracks

def landings(metal, dbu):
    """(half width, height) in database units of a route's landing on a pin shape, centred on a track."""
    r = rules()
    if metal == "Metal1":
        # a Via1 with its Metal1 end caps either along the track or across it
        half = r.via1_size / 2
        sizes = [(half + r.via1_metal1_enclosure, r.via1_size + 2 * r.via1_metal1_endcap),
                 (half + r.via1_metal1_endcap, r.via1_size + 2 * r.via1_metal1_enclosure)]
    elif metal == "Metal2":
        sizes = [(r.metal2_width / 2, r.metal2_width)]
    else:
        sizes = []
    return [(round(half / dbu), round(height / dbu)) for half, height in sizes]


def landing_spans(region, x, half, height):
    """(bottom, top) of the lowest and the highest box 2 * half wide and height high centred on x, in each
    piece of region that holds one."""
    if region.is_empty():
        return []
    bbox = region.bbox()
    strip = db.Region(db.Box(x - half, bbox.bottom, x + half, bbox.top))
    blocked = db.Region()
    for gap in (strip - region).each():
        blocked.insert(db.Box(x - half, gap.bbox().bottom, x + half, gap.bbox().top))
    spans = []
    for piece in (strip - blocked).each():
        box = piece.bbox()
        if box.height() >= height:
            spans += [(box.bottom, box.bottom + height), (box.top - height, box.top)]
    return spans


def covers_track(region, metal, dbu):
    """Whether a pin's shapes on one metal take a Via1 (Metal1) or a wire end (Metal2) on a vertical Metal2 track.

    The tracks lie at whole multiples of the pitch from the cell's origin, because the kit's
    technology LEF gives Metal2 an offset of 0 and every cell is a whole number of sites wide.
    """
    if region.is_empty():
        return False
    step = round(template.METAL2_PITCH / dbu)
    bbox = region.bbox()
    for half, height in landings(metal, dbu):
        first = -(-(bbox.left + half) // step)
        last = (bbox.right - half) // step
        if any(landing_spans(region, track * step, half, height) for track in range(first, last + 1)):
            return True
    return False


def off_track(pins, dbu):
    """Nets of {net: {metal: Region}} none of whose shapes covers a vertical Metal2 track."""
    return [net for net, shapes in pins.items()
            if not any(covers_track(region, metal, dbu) for metal, region in shapes.items())]


# LEF text

def _number(value):
    return f"{value:.3f}"


def _area(value):
    return f"{value:.6f}".rstrip("0").rstrip(".")


def _antenna_lines(net, direction, area, metals, where):
    """The kit's antenna statements for one pin, one line a layer from Metal1 up to the pin's top metal."""
    if direction == "INPUT" and not area.gate:
        raise LefError(f"{where}: input {net} reaches no gate (GatPoly over Activ) through poly, Cont and metal")
    if direction == "OUTPUT" and not area.diffusion:
        raise LefError(f"{where}: output {net} reaches no source or drain diffusion through Cont and metal")
    if direction == "INOUT" and not (area.gate or area.diffusion):
        raise LefError(f"{where}: {net} reaches neither a gate nor a source or drain diffusion")

    stack = METALS[:max(METALS.index(metal) for metal in metals) + 1]
    lines = []
    if direction != "INPUT" and area.diffusion:
        lines += [f"    ANTENNADIFFAREA {_area(area.diffusion)} LAYER {metal} ;" for metal in stack]
    if direction != "OUTPUT" and area.gate:
        lines.append(f"    ANTENNAMODEL {ANTENNA_MODEL} ;")
        lines += [f"      ANTENNAGATEAREA {_area(area.gate)} LAYER {metal} ;" for metal in stack]
    return lines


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
    layout, cell, width, height, pins, obstructions, dbu = _read(gds_path, cell_name)

    missing = [net for net in directions if net not in pins]
    if missing:
        raise LefError(f"{gds_path}: {cell_name} has no pin shape for {', '.join(missing)}")
    extra = sorted(net for net in pins if net not in directions)
    if extra:
        raise LefError(f"{gds_path}: pins {', '.join(extra)} of {cell_name} are not ports in {cdl_path}")

    signals = {net: pins[net] for net in directions if _use(net) == "SIGNAL"}
    missed = off_track(signals, dbu)
    if missed:
        raise LefError(f"{gds_path}: pins {', '.join(missed)} of {cell_name} cover no vertical Metal2 track "
                       f"(x = k * {template.METAL2_PITCH} um) with room for a Via1 or a Metal2 wire end")
    areas = _antenna(layout, cell, width, height, pins, dbu)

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
        else:
            lines += _antenna_lines(net, direction, areas[net], pins[net], f"{gds_path}: {cell_name}")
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
