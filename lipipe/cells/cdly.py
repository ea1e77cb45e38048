"""lipipe_cdly: CLKD follows CLK after one current-starved inverter and a restoring inverter.

The four starver fingers of each band stand on the left, between straps of
N1 (or P1) and the rail, with the CLK switch on the last N1 and P1 straps. The
starvers' gates are split between the bands, VBN contacted on the low track and
VBP on the high one. The restoring inverter stands on its own diffusion to the
right, its two fingers joined by a poly bar under the CLKD column, so that
nothing crosses the cell on Metal2.
"""

from lipipe import template
from lipipe.draw import Canvas
from lipipe.rows import Rows, check_drawn, first_column, fitted_width
from lipipe.schematic import read_devices
from lipipe.cells import schematic_path

NAME = "lipipe_cdly"

NMOS = ["N1", "MNS1", "VSS", "MNS1", "N1", "MNS1", "VSS", "MNS1", "N1", "MN1", "S1", None,
        "VSS", "MNR1", "CLKD", "MNR1", "VSS"]
PMOS = ["P1", "MPS1", "VDD", "MPS1", "P1", "MPS1", "VDD", "MPS1", "P1", "MP1", "S1", None,
        "VDD", "MPR1", "CLKD", "MPR1", "VDD"]

# rail straps under the N1 and P1 wires, which cross the bands
CROSSED = (2, 6)

# A pad next to a strap that is joined across the band sits this far from its gate.
CLEAR = 0.135

# The bias vias stand between starver fingers, a little nearer the band's middle than
# the pads, so that their Metal1 keeps a space from the straps.
VIA_INSET = 0.03

# A pin holds a Via1 landing on its Metal2 track: 0.21 um across it and 0.29 um along it.
LANDING = (0.105, 0.145)


def wire(canvas, points):
    canvas.metal1_path(points)


def nearest_track(x):
    pitch = template.METAL2_PITCH
    return round(x / pitch) * pitch


def build():
    devices = read_devices(schematic_path(NAME), NAME)
    keep = {(band, column): "outer" for band in ("nmos", "pmos") for column in CROSSED}
    spread = {10: CLEAR}

    # rows placed so that the CLK gate lands on a Metal2 track, and the cell as wide as they need
    trial = Rows(Canvas(NAME, 48.0), devices, NMOS, PMOS, 0.0, keep=keep, spread=spread)
    start = first_column(trial.rules)
    clk = trial.gate("MN1").x + start
    start += -(-clk // template.METAL2_PITCH) * template.METAL2_PITCH - clk
    width = fitted_width(trial.right + start, trial.rules)

    canvas = Canvas(NAME, width)
    canvas.frame()
    rows = Rows(canvas, devices, NMOS, PMOS, start, keep=keep, spread=spread)
    check_drawn(devices, rows)
    low, high = template.track("low"), template.track("high")
    over_nmos, over_pmos = template.track("nmos"), template.track("pmos")

    # N1 and P1 straps over their bands
    for band, net, y in (("nmos", "N1", over_nmos), ("pmos", "P1", over_pmos)):
        straps = rows.strap_x(band, net)
        wire(canvas, [(straps[0], y), (straps[-1], y)])

    # starver gates: VBN on the low track, VBP on the high one
    for device, net, y, inset in (("MNS1", "VBN", low, VIA_INSET), ("MPS1", "VBP", high, -VIA_INSET)):
        pads = [rows.pad(device, y, which=index)[0] for index in range(4)]
        wire(canvas, [(pads[0], y), (pads[-1], y)])
        via = (pads[1] + pads[2]) / 2 if net == "VBN" else (pads[0] + pads[1]) / 2
        canvas.bias_pin(net, via, y + inset)

    # CLK on the switch gate, its pin rising into the band over the gate's own track far
    # enough to reach Metal1's least area
    x, _ = rows.pad("MN1", "low")
    across, along = LANDING
    rise = max(2 * along, canvas.rules.metal1_area / (2 * across))
    canvas.pin("CLK", "Metal1", x - across, low - 0.08, x + across, low - 0.08 + rise)

    # S1 to the restoring inverter's first finger, whose poly bar reaches the second
    x = rows.join("S1")
    first = rows.gate("MNR1", 0).x
    second = rows.gate("MNR1", 1).x
    pad, _ = rows.pad("MNR1", "high", shift=-CLEAR)
    wire(canvas, [(x, high), (pad, high)])
    length = devices["MNR1"].l
    canvas.box("GatPoly", first - length / 2, high - length / 2, second + length / 2, high + length / 2)

    # CLKD pin on the output straps, with a tab on the low track over a Metal2 track
    x = rows.join("CLKD")
    canvas.pin("CLKD", "Metal1", x - 0.08, rows.strap("nmos", "CLKD").metal_bottom,
               x + 0.08, rows.strap("pmos", "CLKD").metal_top)
    track = nearest_track(x)
    canvas.pin("CLKD", "Metal1", min(x, track - along), low - across, max(x, track + along), low + across)
    return canvas
