"""Device rows: transistors of a schematic placed along the NMOS and PMOS bands.

A generator lists its columns from left to right, one entry for each band: a net
name is a contacted strap, a device name from the CDL is one gate finger, "-" is
uncontacted diffusion shared by the gates on either side, and None leaves the
band empty there. Widths and lengths come from the schematic. The row spaces
the columns by the kit's rules, draws diffusion, gates and contacts, and checks
that each finger sits between the nets its device connects.
"""

from dataclasses import dataclass

from lipipe import template
from lipipe.schematic import Device

JUNCTION = "-"


class RowError(ValueError):
    pass


# A row at a cell's side keeps its diffusion this far in, so that the template's pSD encloses it (pSD.c).
SIDE = 0.11


def first_column(rules):
    """x of a row's first strap, when the row starts at the cell's left side."""
    return rules.cont_size / 2 + rules.cont_activ_enclosure + SIDE


def fitted_width(last, rules):
    """Width in whole sites of a cell whose rows end on a strap at x = last, with SIDE left on the right."""
    right = last + first_column(rules)
    return int(-(-round(right / template.SITE_WIDTH, 6) // 1)) * template.SITE_WIDTH


def check_drawn(devices, *rows):
    """Every device of the schematic must be on one of the rows."""
    drawn = set().union(*(row.drawn for row in rows))
    missing = sorted(set(devices) - drawn)
    if missing:
        raise RowError(f"{rows[0].canvas.name}: {', '.join(missing)} of the schematic are on no row")


# placement

@dataclass
class Gate:
    device: Device
    x: float
    bottom: float
    top: float


@dataclass
class Strap:
    net: str
    x: float
    bottom: float
    top: float
    metal_bottom: float = 0.0
    metal_top: float = 0.0


class Rows:
    """Columns of straps and gates on both bands of one canvas."""

    def __init__(self, canvas, devices, nmos, pmos, x, keep=None, spread=None, outer=False):
        """keep moves a strap's contacts to one side so that a wire can pass on the
        other, {(band, column): "outer" or "inner"}, spread adds room before a
        column, {column: um}, and outer aligns the devices to the outer edges of
        their bands, next to the rails, instead of the inner ones."""
        if len(nmos) != len(pmos):
            raise RowError(f"{canvas.name}: the NMOS list has {len(nmos)} columns and the PMOS list {len(pmos)}")
        self.canvas = canvas
        self.rules = canvas.rules
        self.devices = devices
        self.bands = {"nmos": list(nmos), "pmos": list(pmos)}
        self.keep = keep or {}
        self.outer = outer
        self.spread = spread or {}
        self.columns = self._place(x)
        self.gates = {"nmos": [], "pmos": []}
        self.straps = {"nmos": [], "pmos": []}
        self._check_fingers()
        for band in ("nmos", "pmos"):
            self._draw_band(band)
        self._draw_gates()

    # spacing

    def _kind(self, item):
        if item is None:
            return "empty"
        if item == JUNCTION:
            return "junction"
        if item in self.devices:
            return "gate"
        return "strap"

    def _half(self, band, item, towards):
        """Distance from a column's centre to the edge it shares with its neighbour."""
        r = self.rules
        kind = self._kind(item)
        if kind == "gate":
            return self.devices[item].l / 2
        if kind == "strap":
            return r.cont_size / 2 + (r.cont_to_gate if towards == "gate" else r.cont_activ_enclosure)
        if kind == "junction":
            return r.poly_space / 2
        return r.activ_space / 2 if towards == "strap" else 0.0

    def _gap(self, band, left, right):
        kinds = (self._kind(left), self._kind(right))
        if kinds == ("empty", "empty"):
            return 0.0
        if "empty" in kinds:
            other = right if kinds[0] == "empty" else left
            if self._kind(other) != "strap":
                raise RowError(f"{self.canvas.name}: {band} diffusion must end on a contacted strap, "
                               f"not on '{other}'")
            return self._half(band, other, "edge") + self.rules.activ_space / 2
        if kinds == ("strap", "strap"):
            raise RowError(f"{self.canvas.name}: {band} straps {left} and {right} touch; "
                           f"leave an empty column between them")
        if kinds == ("junction", "junction") or "strap" in kinds and "junction" in kinds:
            raise RowError(f"{self.canvas.name}: {band} columns '{left}' and '{right}' cannot be neighbours")
        step = self._half(band, left, self._kind(right)) + self._half(band, right, self._kind(left))
        if kinds == ("gate", "gate"):
            step += self.rules.poly_space
        return step

    def _place(self, x):
        columns = []
        for index in range(len(self.bands["nmos"])):
            if index == 0:
                columns.append(x)
                continue
            step = max(self._gap(band, items[index - 1], items[index]) for band, items in self.bands.items())
            step += self.spread.get(index, 0.0)
            columns.append(self.canvas.snap(columns[-1] + step))
        for band, items in self.bands.items():
            for end in (items[0], items[-1]):
                if self._kind(end) not in ("strap", "empty"):
                    raise RowError(f"{self.canvas.name}: the {band} row must start and end on a strap")
        return columns

    # checks

    def _neighbours(self, items, index):
        """Nets of the diffusion left and right of a gate, following junctions to the next strap."""
        nets = []
        for step in (-1, 1):
            position = index + step
            while 0 <= position < len(items) and self._kind(items[position]) in ("junction", "gate"):
                if self._kind(items[position]) == "gate":
                    nets.append(None)
                    break
                position += step
            else:
                if 0 <= position < len(items) and self._kind(items[position]) == "strap":
                    nets.append(items[position])
                    continue
                nets.append(None)
        return nets

    def _check_fingers(self):
        count = {}
        for band, items in self.bands.items():
            for index, item in enumerate(items):
                if self._kind(item) != "gate":
                    continue
                device = self.devices[item]
                if device.multiplier != 1:
                    raise RowError(f"{self.canvas.name}: {item} has m={device.multiplier:g}; "
                                   f"rows draw fingers, so use ng")
                if device.band != band:
                    raise RowError(f"{self.canvas.name}: {item} is {device.band} but listed on the {band} band")
                count[item] = count.get(item, 0) + 1
                left, right = self._neighbours(items, index)
                terminals = {device.drain, device.source}
                for net in (left, right):
                    if net is not None and net not in terminals:
                        raise RowError(f"{self.canvas.name}: {item} sits next to strap {net}, "
                                       f"but connects {device.drain} and {device.source}")
                if left is not None and right is not None and {left, right} != terminals:
                    raise RowError(f"{self.canvas.name}: {item} sits between {left} and {right}, "
                                   f"but connects {device.drain} and {device.source}")
        for name, drawn in count.items():
            if drawn != self.devices[name].fingers:
                raise RowError(f"{self.canvas.name}: {name} has ng={self.devices[name].fingers} "
                               f"in the schematic, but the rows draw {drawn} fingers")
        self.drawn = set(count)

    # drawing

    def _extent(self, band, width):
        low, high = (template.NMOS_LOWEST, template.NMOS_TOP) if band == "nmos" else \
            (template.PMOS_BOTTOM, template.PMOS_HIGHEST)
        if width > high - low + 1e-9:
            raise RowError(f"{self.canvas.name}: a {band.upper()} finger of {width} um does not fit the band")
        if (band == "nmos") != self.outer:
            return round(high - width, 4), high
        return low, round(low + width, 4)

    def _draw_band(self, band):
        canvas, r = self.canvas, self.rules
        items = self.bands[band]
        for index, item in enumerate(items):
            kind = self._kind(item)
            x = self.columns[index]
            if kind == "gate":
                device = self.devices[item]
                bottom, top = self._extent(band, device.finger_width)
                canvas.diffusion(x - device.l / 2, x + device.l / 2, bottom, top)
                self.gates[band].append(Gate(device, x, bottom, top))
                if index + 1 < len(items) and self._kind(items[index + 1]) == "gate":
                    self._between(band, index, index + 1)
            elif kind in ("strap", "junction"):
                self._between(band, index - 1, index + 1, index)

    def _gate_side(self, items, index):
        """Width and poly edge of the gate at index, or None where the diffusion ends."""
        if 0 <= index < len(items) and self._kind(items[index]) == "gate":
            return self.devices[items[index]]
        return None

    def _between(self, band, left_index, right_index, index=None):
        """Diffusion between two gates, or between a gate and the end of the row.

        Where it is wider than a gate beside it, the extra part stands a poly
        space (Gat.d) back from that gate, and contacts keep to the heights
        where their diffusion encloses them on both sides."""
        canvas, r = self.canvas, self.rules
        items = self.bands[band]
        left_gate = self._gate_side(items, left_index)
        right_gate = self._gate_side(items, right_index)
        item = items[index] if index is not None else JUNCTION
        x = self.columns[index] if index is not None else None

        if left_gate is not None:
            left = self.columns[left_index] + left_gate.l / 2
        else:
            left = x - r.cont_size / 2 - r.cont_activ_enclosure
        if right_gate is not None:
            right = self.columns[right_index] - right_gate.l / 2
        else:
            right = x + r.cont_size / 2 + r.cont_activ_enclosure

        widths = [gate.finger_width for gate in (left_gate, right_gate) if gate is not None]
        kept = None
        if self._kind(item) == "strap":
            widths.append(r.cont_size + 2 * r.cont_activ_enclosure)
            if (band, index) in self.keep:
                kept = template.KEPT_CONTACTS[band, self.keep[band, index]]
                widths.append(self._reach(band, kept))
        widths = sorted(set(round(width, 4) for width in widths))

        enclosed = None
        for width in widths:
            x1, x2 = left, right
            if left_gate is not None and width > left_gate.finger_width + 1e-9:
                x1 += r.poly_to_activ
            if right_gate is not None and width > right_gate.finger_width + 1e-9:
                x2 -= r.poly_to_activ
            canvas.diffusion(x1, x2, *self._extent(band, width))
            if x is not None and x1 <= x - r.cont_size / 2 - r.cont_activ_enclosure + 1e-9 \
                    and x2 >= x + r.cont_size / 2 + r.cont_activ_enclosure - 1e-9:
                enclosed = width

        if self._kind(item) == "strap":
            if enclosed is None:
                raise RowError(f"{canvas.name}: strap {item} in {band} column {index} has no room "
                               f"for its contacts; spread the column")
            bottom, top = self._extent(band, enclosed)
            if kept is not None:
                bottom, top = max(bottom, kept[0]), min(top, kept[1])
                if top - bottom < r.cont_size + 2 * r.cont_activ_enclosure - 1e-9:
                    raise RowError(f"{canvas.name}: strap {item} in {band} column {index} cannot keep "
                                   f"its contacts to the {self.keep[band, index]} side; spread the column")
            self.straps[band].append(self._strap(band, item, x, bottom, top))

    def _reach(self, band, kept):
        """Diffusion width that reaches a kept contact range from the band's aligned edge."""
        if (band == "nmos") != self.outer:
            edge = template.NMOS_TOP if band == "nmos" else template.PMOS_HIGHEST
            return round(edge - kept[0], 4)
        edge = template.NMOS_LOWEST if band == "nmos" else template.PMOS_BOTTOM
        return round(kept[1] - edge, 4)

    def _strap(self, band, net, x, low, high):
        canvas, r = self.canvas, self.rules
        rail = {"nmos": "VSS", "pmos": "VDD"}[band]
        metal_low, metal_high = canvas.contact_column(x, low, high, from_top=(band == "nmos"))
        if net == rail:
            half = r.metal1_width / 2
            if band == "nmos":
                metal_low = template.VSS_RAIL[1] - r.grid
            else:
                metal_high = template.VDD_RAIL[0] + r.grid
            canvas.metal1(x - half, metal_low, x + half, metal_high)
        return Strap(net, x, low, high, metal_low, metal_high)

    def _draw_gates(self):
        cap = self.rules.poly_endcap
        shared = set()
        for nmos in self.gates["nmos"]:
            for pmos in self.gates["pmos"]:
                if (abs(nmos.x - pmos.x) < 1e-6 and nmos.device.gate == pmos.device.gate
                        and abs(nmos.device.l - pmos.device.l) < 1e-6):
                    shared.update({id(nmos), id(pmos)})
                    half = nmos.device.l / 2
                    self.canvas.box("GatPoly", nmos.x - half, nmos.bottom - cap, nmos.x + half, pmos.top + cap)
        for band in ("nmos", "pmos"):
            for gate in self.gates[band]:
                if id(gate) in shared:
                    continue
                half = gate.device.l / 2
                self.canvas.box("GatPoly", gate.x - half, gate.bottom - cap, gate.x + half, gate.top + cap)

    # lookups for the wiring

    def join(self, net):
        """Joins a net's NMOS and PMOS straps in one Metal1 column across the band; returns its x."""
        low = self.strap("nmos", net)
        high = self.strap("pmos", net)
        half = self.rules.metal1_width / 2
        self.canvas.metal1(low.x - half, low.metal_bottom, low.x + half, high.metal_top)
        return low.x

    def strap_x(self, band, net):
        found = [strap.x for strap in self.straps[band] if strap.net == net]
        if not found:
            raise RowError(f"{self.canvas.name}: no {band} strap on {net}")
        return found

    def strap(self, band, net, which=0):
        found = [strap for strap in self.straps[band] if strap.net == net]
        if not found:
            raise RowError(f"{self.canvas.name}: no {band} strap on {net}")
        return found[which]

    def gate_x(self, name):
        found = [gate.x for band in ("nmos", "pmos") for gate in self.gates[band] if gate.device.name == name]
        if not found:
            raise RowError(f"{self.canvas.name}: no gate of {name}")
        return found

    def gate(self, name, which=0):
        found = [gate for band in ("nmos", "pmos") for gate in self.gates[band] if gate.device.name == name]
        if not found:
            raise RowError(f"{self.canvas.name}: no gate of {name}")
        return found[which]

    @property
    def left(self):
        return min(self.columns)

    @property
    def right(self):
        return max(self.columns)

    # poly contacts

    def pad(self, name, track, which=0, shift=0.0, metal="horizontal", narrow=False):
        """Poly contact for a gate on a track, moved sideways by shift; returns the pad's centre.

        A narrow pad leaves a long gate through a strip of the least poly width
        under the pad, so that the wide gate does not crowd its neighbours."""
        canvas, r = self.canvas, self.rules
        gate = self.gate(name, which)
        y = template.track(track) if isinstance(track, str) else track
        half = gate.device.l / 2
        x = canvas.snap(gate.x + shift)
        start = gate.top if gate.device.band == "nmos" else gate.bottom
        end = start + (r.poly_endcap if y > start else -r.poly_endcap)

        # poly from the gate's end to the pad
        if narrow:
            if abs(shift) > half - r.poly_width / 2 + 1e-9:
                raise RowError(f"{canvas.name}: a narrow pad of {name} must stay over its gate")
            canvas.box("GatPoly", gate.x - half, start, gate.x + half, end)
            canvas.box("GatPoly", x - r.poly_width / 2, end, x + r.poly_width / 2, y)
        else:
            canvas.box("GatPoly", gate.x - half, start, gate.x + half, y)
            if abs(shift) > 1e-9:
                canvas.box("GatPoly", min(gate.x, x) - half, y - half, max(gate.x, x) + half, y + half)
        canvas.poly_contact(x, y, metal_vertical=(metal == "vertical"))
        return x, y

