"""Domino OR4, the reference gate that shows the two-phase failure, drawn on device rows.

The bank is the DOE gate's without the CLKD devices: the footer and the inputs on
the NMOS band, one precharge device on CLK above the footer, each CLK gate one
poly column through both bands. The keeper stands above the inputs next to the
VDD rail, and the output inverter to the right drives X back to the keeper's gate.
"""

from lipipe import template
from lipipe.draw import Canvas
from lipipe.rows import Rows, check_drawn
from lipipe.schematic import read_devices
from lipipe.cells import schematic_path
from lipipe.cells.doenor import (CLEAR, EXIT, INPUTS, KB_Y, KEEPER, bank_keep, bank_offset, bank_wiring,
                                 keeper_drain, keeper_sections, nod_wiring, output_pin, output_sites, wire)

NAME = "lipipe_domor4_1"

# output inverter, its VDD strap kept to the rail so that X passes under it to the keeper
STATIC_NMOS = ["VSS", "MNX", "X"]
STATIC_PMOS = ["VDD", "MPX", "X"]
STATIC_KEEP = {("pmos", 0): "outer"}
STATIC_SPREAD = {2: CLEAR}


def bank(inputs):
    """Columns of the bank: footer and precharge, then the inputs around shared NOD and FOOT straps."""
    nmos = ["FOOT", "MNF", "VSS", "MNF", "FOOT"]
    pmos = ["NOD", "MPC", "VDD", "MPC", "NOD"]
    for index, letter in enumerate(INPUTS[:inputs]):
        nmos += ["MN" + letter, "NOD" if index % 2 == 0 else "FOOT"]
    pmos += [None] * (len(nmos) - len(pmos))
    return nmos, pmos, bank_keep(nmos)


def build(inputs=4):
    cell = NAME
    devices = read_devices(schematic_path(cell), cell)
    nmos, pmos, keep = bank(inputs)
    low = template.track("low")

    # bank on the input tracks, the keeper right of the precharge, then the output inverter
    offset, columns = bank_offset(cell, devices, nmos, pmos, INPUTS[:inputs])
    exit_x = columns[-1] + EXIT
    keeper_x, static_x = keeper_sections(cell, devices, pmos, columns)
    static_trial = Rows(Canvas(cell, 48.0), devices, STATIC_NMOS, STATIC_PMOS, static_x, spread=STATIC_SPREAD)
    sites, x_track = output_sites(static_trial.columns[-1])

    canvas = Canvas(cell, sites * template.SITE_WIDTH)
    canvas.frame()
    rows = Rows(canvas, devices, nmos, pmos, offset, keep=keep)
    keeper = Rows(canvas, devices, [None] * 3, KEEPER, keeper_x, outer=True)
    static = Rows(canvas, devices, STATIC_NMOS, STATIC_PMOS, static_x, keep=STATIC_KEEP, spread=STATIC_SPREAD)
    check_drawn(devices, rows, keeper, static)
    bank_wiring(canvas, rows, INPUTS[:inputs])

    # NOD: under the keeper and on the low track to the inverter
    drain = keeper_drain(canvas, keeper)
    nod_wiring(canvas, rows, exit_x, max(exit_x, drain))
    inverter, _ = static.pad("MNX", "low")
    wire(canvas, [(exit_x, low), (inverter, low)])

    # X: across the band, back under the inverter's VDD strap to the keeper's gate
    x_column = static.join("X")
    pad, _ = keeper.pad("MPK", KB_Y, narrow=True)
    wire(canvas, [(x_column, KB_Y), (pad, KB_Y)])
    output_pin(canvas, static, "X", x_track)
    return canvas
