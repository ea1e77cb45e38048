"""Drawing primitives on klayout.db for lipipe row cells.

A Canvas holds one top cell and draws in micrometres, snapped to the kit's grid.
It knows the row template (rails, taps, wells) and the few shapes every cell
needs: contacted diffusion, gates with poly contacts, vias up to Metal3, and
pins with their labels.
"""

import math

import klayout.db as db

from lipipe import template
from lipipe.rules import layers, rules


class Canvas:
    def __init__(self, name, width):
        self.name = name
        self.width = width
        template.check_width(width)
        self.rules = rules()
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self._layers = {}
        self.pins = {}

    # basic shapes

    def layer(self, name):
        if name not in self._layers:
            number, datatype = layers()[name]
            self._layers[name] = self.layout.layer(number, datatype)
        return self._layers[name]

    def snap(self, value):
        grid = self.rules.grid
        return round(round(value / grid) * grid, 4)

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((self.snap(x1), self.snap(x2)))
        y1, y2 = sorted((self.snap(y1), self.snap(y2)))
        shape = db.DBox(x1, y1, x2, y2)
        self.cell.shapes(self.layer(layer)).insert(shape)
        return shape

    def polygon(self, layer, points):
        shape = db.DPolygon([db.DPoint(self.snap(x), self.snap(y)) for x, y in points])
        self.cell.shapes(self.layer(layer)).insert(shape)
        return shape

    def text(self, layer, string, x, y):
        self.cell.shapes(self.layer(layer)).insert(db.DText(string, self.snap(x), self.snap(y)))

    # pins: metal shape, pin shape and label on the same box

    def pin(self, net, metal, x1, y1, x2, y2):
        self.box(metal, x1, y1, x2, y2)
        self.box(metal + ".pin", x1, y1, x2, y2)
        self.text(metal + ".pin.text", net, (x1 + x2) / 2, (y1 + y2) / 2)
        self.pins.setdefault(net, []).append((metal, (x1, y1, x2, y2)))

    # row frame

    def frame(self):
        w = self.width
        self.box("prBoundary", 0, 0, w, template.HEIGHT)
        self.box("NWell", -template.NWELL_OVERHANG, template.NWELL_Y[0],
                 w + template.NWELL_OVERHANG, template.NWELL_Y[1])
        self.box("pSD", -template.PSD_OVERHANG, template.PSD_PMOS_Y[0],
                 w + template.PSD_OVERHANG, template.PSD_PMOS_Y[1])
        self.box("pSD", -template.PSD_OVERHANG, template.SUBSTRATE_TAP_PSD[0],
                 w + template.PSD_OVERHANG, template.SUBSTRATE_TAP_PSD[1])
        for tap in (template.SUBSTRATE_TAP, template.WELL_TAP):
            self.box("Activ", 0, tap[0], w, tap[1])
            centre = (tap[0] + tap[1]) / 2
            count = int(round(w / template.TAP_CONTACT_PITCH))
            for index in range(count):
                x = (index + 0.5) * template.TAP_CONTACT_PITCH
                self.contact(x, centre)
        self.pin("VSS", "Metal1", 0, template.VSS_RAIL[0], w, template.VSS_RAIL[1])
        self.pin("VDD", "Metal1", 0, template.VDD_RAIL[0], w, template.VDD_RAIL[1])

    # contacts and vias

    def contact(self, x, y):
        half = self.rules.cont_size / 2
        self.box("Cont", x - half, y - half, x + half, y + half)

    def contact_column(self, x, y1, y2, from_top=False):
        """Contacts in a column on diffusion from y1 to y2, with the Metal1 strap over them."""
        r = self.rules
        size, pitch = r.cont_size, r.cont_size + r.cont_space
        span = y2 - y1 - 2 * r.cont_activ_enclosure
        count = max(1, int(math.floor((span - size) / pitch + 1e-9)) + 1)
        if from_top:
            first = y2 - r.cont_activ_enclosure - size / 2 - (count - 1) * pitch
        else:
            first = y1 + r.cont_activ_enclosure + size / 2
        centres = [first + index * pitch for index in range(count)]
        for y in centres:
            self.contact(x, y)
        low = centres[0] - size / 2 - r.metal1_endcap
        high = centres[-1] + size / 2 + r.metal1_endcap
        self.box("Metal1", x - r.metal1_width / 2, low, x + r.metal1_width / 2, high)
        return low, high

    def via1(self, x, y, metal1=True, metal2=True):
        r = self.rules
        half = r.via1_size / 2
        self.box("Via1", x - half, y - half, x + half, y + half)
        if metal1:
            self.box("Metal1", x - half - r.via1_metal1_endcap, y - half - r.via1_metal1_enclosure,
                     x + half + r.via1_metal1_endcap, y + half + r.via1_metal1_enclosure)
        if metal2:
            self.box("Metal2", x - half - r.via1_metal2_enclosure, y - half - r.via1_metal2_endcap,
                     x + half + r.via1_metal2_enclosure, y + half + r.via1_metal2_endcap)

    def via2(self, x, y):
        r = self.rules
        half = r.via2_size / 2
        self.box("Via2", x - half, y - half, x + half, y + half)
        self.box("Metal2", x - half - r.via2_metal2_enclosure, y - half - r.via2_metal2_endcap,
                 x + half + r.via2_metal2_enclosure, y + half + r.via2_metal2_endcap)

    def bias_pin(self, net, x, y):
        """Connects Metal1 at (x, y) to the net's Metal3 track, which spans the cell but its edges."""
        r = self.rules
        track = template.bias_track_y(net)

        # The pin stops half a Metal3 space short of each cell edge. Pins that ran to the edge
        # touched those of an abutting cell, and the detailed router then left some of them
        # unreached (DRT-0206). The gap also keeps two abutting cells on other bias nets apart.
        inset = round(math.ceil(r.metal3_space / 2 / r.grid - 1e-9) * r.grid, 4)
        reach = r.via2_size / 2 + r.via2_metal3_endcap
        if round(x - reach, 4) < inset or round(x + reach, 4) > round(self.width - inset, 4):
            raise ValueError(f"{net} Via2 at x = {x} um needs Metal3 within {inset} um of the cell edge")

        self.via1(x, y)
        self.via2(x, track)
        low, high = sorted((y, track))
        low -= r.via1_size / 2 + r.via1_metal2_endcap
        high += r.via1_size / 2 + r.via1_metal2_endcap
        # a stacked pair leaves too small a Metal2 island for M2.d, so it is widened
        half = max(r.metal2_width / 2, r.metal2_area / (high - low) / 2)
        half = math.ceil(half / r.grid - 1e-9) * r.grid
        self.box("Metal2", x - half, low, x + half, high)
        self.pin(net, "Metal3", inset, track - r.metal3_width / 2, self.width - inset, track + r.metal3_width / 2)

    # devices

    def diffusion(self, x1, x2, y1, y2):
        self.box("Activ", x1, y1, x2, y2)

    def gate(self, x, length, y1, y2):
        """Poly over diffusion from y1 to y2 with the end caps; returns the poly box."""
        cap = self.rules.poly_endcap
        return self.box("GatPoly", x, y1 - cap, x + length, y2 + cap)

    def poly_contact(self, x, y, metal_vertical=False):
        """Poly pad with one contact centred at (x, y) and its Metal1 pad."""
        r = self.rules
        half = r.cont_size / 2 + r.cont_poly_enclosure
        self.box("GatPoly", x - half, y - half, x + half, y + half)
        self.contact(x, y)
        c = r.cont_size / 2
        if metal_vertical:
            self.box("Metal1", x - c, y - c - r.metal1_endcap, x + c, y + c + r.metal1_endcap)
        else:
            self.box("Metal1", x - c - r.metal1_endcap, y - c, x + c + r.metal1_endcap, y + c)

    def metal1(self, x1, y1, x2, y2):
        self.box("Metal1", x1, y1, x2, y2)

    def metal1_path(self, points, width=None):
        """Manhattan Metal1 wire through the given points."""
        half = (width or self.rules.metal1_width) / 2
        for (xa, ya), (xb, yb) in zip(points, points[1:]):
            self.box("Metal1", min(xa, xb) - half, min(ya, yb) - half,
                     max(xa, xb) + half, max(ya, yb) + half)

    def metal2_path(self, points, width=None):
        half = (width or self.rules.metal2_width) / 2
        for (xa, ya), (xb, yb) in zip(points, points[1:]):
            self.box("Metal2", min(xa, xb) - half, min(ya, yb) - half,
                     max(xa, xb) + half, max(ya, yb) + half)

    # output

    def finish(self):
        """Merges each layer's shapes, as the kit's cells keep them."""
        for name, index in self._layers.items():
            if name.endswith(".text"):
                continue
            region = db.Region(self.cell.shapes(index))
            region.merge()
            self.cell.shapes(index).clear()
            self.cell.shapes(index).insert(region)
        return self.layout

    def write(self, path):
        self.finish()
        self.layout.write(str(path))
