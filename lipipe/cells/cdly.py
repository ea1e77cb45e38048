"""lipipe_cdly: CLKD follows CLK after two current-starved inverters.

Each starved inverter is followed by a plain inverter that restores the edge. The
first stage shares its rail strap with the first restoring inverter, and the
second stage and second inverter stand on their own diffusion to the right, so
each net runs one way along the middle track and nothing crosses the cell on
Metal2. The starvers' gates are split between the bands, with VBN contacted on
the low track and VBP on the high track.
"""

from lipipe import template
from lipipe.draw import Canvas
from lipipe.rows import Rows, check_drawn
from lipipe.schematic import read_devices
from lipipe.cells import schematic_path

NAME = "lipipe_cdly"
SITES = 11

NMOS = ["S1", "MN1", "MNS1", "VSS", "MNR1", "R1", None,
        "VSS", "MNS2", "MN2", "S2", None, "VSS", "MNR2", "CLKD"]
PMOS = ["S1", "MP1", "MPS1", "VDD", "MPR1", "R1", None,
        "VDD", "MPS2", "MP2", "S2", None, "VDD", "MPR2", "CLKD"]

# A strap that is joined across the band sits a pad's clearance away from the
# next gate, whose contact shares the column.
CLEAR = 0.135

# A gate whose pad faces the starver's pad on the same track sits a little
# further from it than the poly space.
PAD_ROOM = 0.09
SPREAD = {1: CLEAR, 2: PAD_ROOM, 4: 0.02, 9: PAD_ROOM, 10: CLEAR}

# CLK's gate sits this far left of its Metal2 track, and the pin widens over the
# NMOS switch to cover the track, so that the cell fits eleven sites.
CLK_TRACK = 2
CLK_OFFSET = 0.10

# rail straps under the wires that cross the PMOS band
CROSSED = (3, 7)

# sideways moves of pads that would crowd their neighbours
VIA_OFFSET = 0.42

# Via1 on a bias pad sits nearer the band's middle than the pad, so that its
# Metal1 keeps a space from the straps.
VIA_INSET = 0.03


def join(canvas, rows, net, which=0):
    """Joins a net's NMOS and PMOS straps in one Metal1 column across the band."""
    low = rows.strap("nmos", net, which)
    high = rows.strap("pmos", net, which)
    half = canvas.rules.metal1_width / 2
    canvas.metal1(low.x - half, low.metal_bottom, low.x + half, high.metal_top)
    return low.x


def wire(canvas, points):
    canvas.metal1_path(points)


def build():
    width = SITES * template.SITE_WIDTH
    canvas = Canvas(NAME, width)
    canvas.frame()
    devices = read_devices(schematic_path(NAME), NAME)

    # columns, placed so that CLK's gate lands on a Metal2 track
    trial = Rows(Canvas(NAME, width), devices, NMOS, PMOS, 0.0, spread=SPREAD)
    clk_track = CLK_TRACK * template.METAL2_PITCH
    offset = clk_track - CLK_OFFSET - trial.columns[1]
    rows = Rows(canvas, devices, NMOS, PMOS, offset, keep={("pmos", column): "outer" for column in CROSSED},
                spread=SPREAD)
    check_drawn(devices, rows)
    low, high, over = (template.track(name) for name in ("low", "high", "pmos"))

    # first stage to the first restoring inverter, over the PMOS band
    x = join(canvas, rows, "S1")
    pad, _ = rows.pad("MPR1", "high", shift=-CLEAR)
    wire(canvas, [(x, over), (pad, over), (pad, high)])

    # first restoring inverter to the second stage, over the PMOS band
    x = join(canvas, rows, "R1")
    pad, _ = rows.pad("MP2", "high")
    wire(canvas, [(x, over), (pad, over), (pad, high)])

    # second stage to the second restoring inverter, on the low track
    x = join(canvas, rows, "S2")
    pad, _ = rows.pad("MNR2", "low", shift=-CLEAR)
    wire(canvas, [(x, low), (pad, low)])

    # CLK on the shared switch gate, its pin reaching down over the NMOS switch
    x, _ = rows.pad("MN1", "low")
    half = 0.13
    canvas.pin("CLK", "Metal1", x - half, 0.62, x + half, low + 0.08)
    canvas.pin("CLK", "Metal1", x - half, 0.62, clk_track + 0.11, 1.05)

    # starvers: VBN on the low track, VBP on the high one beside its via
    for nmos, pmos in (("MNS1", "MPS1"), ("MNS2", "MPS2")):
        x, _ = rows.pad(nmos, "low")
        canvas.bias_pin("VBN", x, low + VIA_INSET)
        canvas.metal1(x - 0.155, low + VIA_INSET - 0.105, x + 0.23, low + 0.16)
        x, _ = rows.pad(pmos, "high")
        wire(canvas, [(x, high), (x - VIA_OFFSET, high)])
        canvas.bias_pin("VBP", x - VIA_OFFSET, high - VIA_INSET)

    # CLKD pin on the output straps, with a tab on the high track over a Metal2 track
    x = join(canvas, rows, "CLKD")
    canvas.pin("CLKD", "Metal1", x - 0.08, rows.strap("nmos", "CLKD").metal_bottom,
               x + 0.08, rows.strap("pmos", "CLKD").metal_top)
    tab = (x // template.METAL2_PITCH) * template.METAL2_PITCH
    canvas.pin("CLKD", "Metal1", tab - 0.15, high - 0.105, x + 0.08, high + 0.105)
    return canvas
