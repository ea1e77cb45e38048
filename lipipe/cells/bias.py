"""lipipe_bias: a replica of the DOE pull-down path sets VBP and VBN for the delay cells.

The reference branch is the PMOS diode MPD over two NMOS devices whose gates are
tied to VDD, a scaled copy of one DOE input over its footer. MPM mirrors the
current into the NMOS diode MND. The replica's gates are contacted on the low
track and tied to VDD through the PMOS band's open column, the VBN gates on
the low track as well, and the PMOS gates, all on VBP, are joined by a poly bar
above their band, next to the well tap.
"""

from lipipe import template
from lipipe.draw import Canvas
from lipipe.rows import JUNCTION, Rows, check_drawn, first_column, fitted_width
from lipipe.schematic import read_devices
from lipipe.cells import schematic_path

NAME = "lipipe_bias"

NMOS = ["VBP", "MNRA", JUNCTION, "MNRF", "VSS", "MNC", "VSS", "MND", "VBN"]
PMOS = ["VBP", "MPD", "VDD", None, "VDD", "MPC", "VDD", "MPM", "VBN"]

# VBN's Via1 sits on its gate wire, a little above the track, as in lipipe_cdly.
VIA_INSET = 0.03

# A pad next to a strap that is joined across the band sits this far from its gate.
CLEAR = 0.135

# room for the VDD wire that rises through the open PMOS column
SPREAD = {3: 0.14, 4: 0.14}


def wire(canvas, points):
    canvas.metal1_path(points)


def build():
    devices = read_devices(schematic_path(NAME), NAME)

    # the cell is as wide as its rows need
    trial = Rows(Canvas(NAME, 48.0), devices, NMOS, PMOS, 0.0, spread=SPREAD)
    start = first_column(trial.rules)
    width = fitted_width(trial.right + start, trial.rules)

    canvas = Canvas(NAME, width)
    canvas.frame()
    rows = Rows(canvas, devices, NMOS, PMOS, start, spread=SPREAD)
    check_drawn(devices, rows)
    r = canvas.rules
    low, high = template.track("low"), template.track("high")

    # diode columns
    vbp = rows.join("VBP")
    vbn = rows.join("VBN")

    # replica gates held on by VDD, through the open PMOS column to the rail
    first, _ = rows.pad("MNRA", "low", shift=CLEAR)
    rows.pad("MNRF", "low")
    column = rows.columns[PMOS.index(None)]
    wire(canvas, [(first, low), (column, low), (column, template.VDD_RAIL[0])])

    # VBN gates on the low track
    pads = [rows.pad(name, "low")[0] for name in ("MNC", "MND")]
    wire(canvas, [(pads[0], low), (vbn, low)])

    # VBP: the diode's gate on the high track, the other PMOS gates by a poly bar above the band
    pad, _ = rows.pad("MPD", "high")
    wire(canvas, [(vbp, high), (pad, high)])
    top = template.WELL_TAP[0] - r.poly_to_activ
    gates = [rows.gate(name) for name in ("MPD", "MPC", "MPM")]
    canvas.box("GatPoly", gates[0].x - gates[0].device.l / 2, top - r.poly_width,
               gates[-1].x + gates[-1].device.l / 2, top)
    for gate in gates:
        canvas.box("GatPoly", gate.x - gate.device.l / 2, gate.top, gate.x + gate.device.l / 2, top)

    # Bias pins on the diode columns. VBP's Via1 sits on the high track, below its Metal3 track,
    # because a Via1 stacked under the Via2 at the cell's edge needs a Metal2 pad so wide that a
    # mirrored neighbour's pad comes closer than the Metal2 space.
    canvas.bias_pin("VBN", vbn, low + VIA_INSET)
    canvas.bias_pin("VBP", vbp, high)
    return canvas
