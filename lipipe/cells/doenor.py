"""DOE NOR gates with any number of inputs, drawn on device rows.

The footer and the input devices share one NMOS row, the bank, with the two
series precharge pairs above the footer so that each CLK gate is one poly column
through both bands, and the keeper above the inputs, next to the VDD rail. The
keeper's inverter, the NAND of NOD and CLKD and the output inverter stand to the
right. NOD runs over both bands of the bank and then along the low track, CLKD
along the high track, and one short Metal2 column joins NOD's NMOS and PMOS
halves where the two sections meet.
"""

from lipipe import template
from lipipe.draw import Canvas
from lipipe.rules import rules as canvas_rules
from lipipe.rows import JUNCTION, Rows, check_drawn
from lipipe.schematic import read_devices
from lipipe.cells import schematic_path

INPUTS = "ABCDEFGH"

# pads moved clear of the CLK columns beside them
JOG = 0.085

# A strap joined across the band sits a pad's clearance away from the next gate.
CLEAR = 0.135

# a contacted strap's centre to the end of its diffusion
STRAP_END = 0.15

# NOD's Metal2 column stands this far right of the bank's last strap, and the
# static section starts this far right of it.
EXIT = 0.16
SECTION_GAP = 0.51

# NOD's Via1 over the NMOS band sits a little above its wire, clear of the
# last FOOT strap's Metal1.
VIA_RISE = 0.03

# An input pin may lie this far off its Metal2 track and still hold a Via1.
PIN_HALF = 0.15
PIN_SLACK = PIN_HALF - 0.105

# keeper, on the outer edge of the PMOS band above the inputs
KEEPER = ["NOD", "MPK", "VDD"]

# CLKD's Via1 landing, on the Metal1 track of the kit's 0.42 um grid (the one
# Metal3 uses) above the high track. A landing on the high track itself stands on
# an input's Metal2 track closer than Metal2 space to that input's Via1, and the
# router then finds no access pattern.
CLKD_LANDING = template.track_y(5)

# KB reaches the keeper's gate on this height, between the CLKD pin and NOD's
# wire over the PMOS band
KB_Y = 2.34

# static section: keeper inverter, NAND2, output inverter
STATIC_NMOS = ["KB", "MNI", "VSS", "MNN1", JUNCTION, "MNN2", "YB", None, "VSS", "MNY", "Y"]
STATIC_PMOS = ["KB", "MPI", "VDD", "MPN1", "YB", "MPN2", "VDD", None, "VDD", "MPY", "Y"]
STATIC_KEEP = {("nmos", 8): "outer", ("pmos", 6): "outer", ("pmos", 8): "outer"}
STATIC_SPREAD = {6: 0.03, 10: CLEAR}


def name(inputs):
    return f"lipipe_doenor{inputs}_1"


def bank(inputs):
    """Columns of the bank: footer and precharge, then the inputs around shared NOD and FOOT straps."""
    nmos = [None, "FOOT", "MNF", "VSS", "MNF", "FOOT"]
    pmos = ["NOD", "MPD1", "MPC1", "VDD", "MPC2", "MPD2"]
    for index, letter in enumerate(INPUTS[:inputs]):
        nmos += ["MN" + letter, "NOD" if index % 2 == 0 else "FOOT"]
    pmos += ["NOD"] + [None] * (len(nmos) - len(pmos) - 1)
    return nmos, pmos, bank_keep(nmos)


def bank_keep(nmos):
    """Kept contacts of the bank. FOOT passes under the NOD straps, NOD over the FOOT straps right of the
    first NOD strap, FOOT over the footer's VSS strap, and NOD over the precharge's VDD strap above it."""
    first_nod = nmos.index("NOD")
    rail = nmos.index("VSS")
    keep = {("nmos", rail): "outer", ("pmos", rail): "outer"}
    for column, item in enumerate(nmos):
        if item == "NOD":
            keep["nmos", column] = "inner"
        elif item == "FOOT" and column > first_nod:
            keep["nmos", column] = "outer"
    return keep


def track_error(x):
    pitch = template.METAL2_PITCH
    return x - round(x / pitch) * pitch


def wire(canvas, points):
    canvas.metal1_path(points)


def metal2_column(canvas, x, y1, y2, grow=None):
    """Via1 at both ends joined by a Metal2 column. A Via1 named in grow, {height: "up"
    or "down"}, gets a Metal1 pad of the least area reaching that way from it."""
    r = canvas.rules
    grow = grow or {}
    half = r.via1_size / 2 + r.via1_metal1_endcap
    reach = r.metal1_area / (2 * half)
    for y in (y1, y2):
        canvas.via1(x, y)
        edge = r.via1_size / 2 + r.via1_metal1_enclosure
        if grow.get(y) == "up":
            canvas.metal1(x - half, y - edge, x + half, y - edge + reach)
        elif grow.get(y) == "down":
            canvas.metal1(x - half, y + edge - reach, x + half, y + edge)
    half = r.via1_size / 2 + r.via1_metal2_enclosure
    canvas.box("Metal2", x - half, min(y1, y2), x + half, max(y1, y2))


def bank_offset(cell, devices, nmos, pmos, letters):
    """Shift of the bank that sets the input gates as near their Metal2 tracks as they can be."""
    trial = Rows(Canvas(cell, 48.0), devices, nmos, pmos, 0.0)
    columns = [trial.columns[nmos.index("MN" + letter)] for letter in letters]
    start = trial.columns[0]
    best = None
    for step in range(96):
        offset = 0.30 + step * 0.005 - start
        worst = max(abs(track_error(x + offset)) for x in columns)
        if best is None or worst < best[0] - 1e-9:
            best = (worst, offset)
    return best[1], [x + best[1] for x in trial.columns]


def keeper_sections(cell, devices, pmos, columns):
    """x of the keeper a diffusion space right of the precharge, and of the first column of the section
    beyond it, which also clears NOD's Metal2 column beyond the bank."""
    space = canvas_rules().activ_space
    precharge_end = columns[len(pmos) - 1 - pmos[::-1].index("NOD")]
    keeper_x = precharge_end + 2 * STRAP_END + space
    keeper_trial = Rows(Canvas(cell, 48.0), devices, [None] * 3, KEEPER, keeper_x, outer=True)
    static_x = max(columns[-1] + EXIT + SECTION_GAP, keeper_trial.columns[-1] + 2 * STRAP_END + space)
    return keeper_x, static_x


def output_sites(x):
    """Width in sites of a cell whose output strap stands at x, and the Metal2 track of the output's tab."""
    track = (x // template.METAL2_PITCH + 1) * template.METAL2_PITCH
    right = max(x + STRAP_END, track + 0.15) + 0.11
    return int(-(-round(right / template.SITE_WIDTH, 6) // 1)), track


def bank_wiring(canvas, rows, letters):
    """CLK and input pins on the low track, and FOOT's two wires."""
    low = template.track("low")

    # CLK: both footer fingers share their poly with the CLK precharge devices
    clk = [rows.pad("MNF", "low", which=index)[0] for index in range(2)]
    canvas.pin("CLK", "Metal1", clk[0] - PIN_HALF, low - 0.08, clk[1] + PIN_HALF, low + 0.22)

    # inputs, each pin on its Metal2 track where the pad allows
    for letter in letters:
        gate = rows.gate("MN" + letter)
        error = track_error(gate.x)
        shift = -error if abs(error) > PIN_SLACK else 0.0
        x, _ = rows.pad("MN" + letter, "low", shift=shift)
        canvas.pin(letter, "Metal1", x - PIN_HALF, low - 0.08, x + PIN_HALF, low + 0.22)

    # FOOT: over the footer's VSS strap, then under the inputs' NOD straps
    foot = rows.strap_x("nmos", "FOOT")
    wire(canvas, [(foot[0], template.track("nmos")), (foot[1], template.track("nmos"))])
    wire(canvas, [(foot[1], template.track("under")), (foot[-1], template.track("under"))])


def nod_wiring(canvas, rows, exit_x, pmos_end):
    """NOD over the bank on both bands, the PMOS wire on to pmos_end, joined by a Metal2 column at exit_x and
    brought down to the low track there."""
    over_nmos, over_pmos, low = template.track("nmos"), template.track("pmos"), template.track("low")
    wire(canvas, [(rows.strap_x("nmos", "NOD")[0], over_nmos), (exit_x, over_nmos), (exit_x, low)])
    wire(canvas, [(rows.strap_x("pmos", "NOD")[0], over_pmos), (pmos_end, over_pmos)])
    metal2_column(canvas, exit_x, over_nmos + VIA_RISE, over_pmos)


def keeper_drain(canvas, keeper):
    """The keeper's NOD strap down to NOD's wire over the PMOS band; returns its x."""
    drain = keeper.strap("pmos", "NOD")
    wire(canvas, [(drain.x, template.track("pmos")), (drain.x, drain.metal_bottom)])
    return drain.x


def output_pin(canvas, static, net, track):
    """The output's strap column as its pin, with a tab on the high track over the next Metal2 track."""
    low, high = static.strap("nmos", net), static.strap("pmos", net)
    half = canvas.rules.metal1_width / 2
    high_track = template.track("high")
    canvas.pin(net, "Metal1", low.x - half, low.metal_bottom, low.x + half, high.metal_top)
    canvas.pin(net, "Metal1", low.x - half, high_track - 0.105, track + 0.15, high_track + 0.105)


def build(inputs):
    cell = name(inputs)
    devices = read_devices(schematic_path(cell), cell)
    nmos, pmos, keep = bank(inputs)
    letters = INPUTS[:inputs]
    low, high = template.track("low"), template.track("high")
    over_nmos, over_pmos = template.track("nmos"), template.track("pmos")

    # bank on the input tracks, the keeper right of the precharge, then the static section
    offset, columns = bank_offset(cell, devices, nmos, pmos, letters)
    last_bank = columns[-1]
    exit_x = last_bank + EXIT
    keeper_x, static_x = keeper_sections(cell, devices, pmos, columns)
    static_trial = Rows(Canvas(cell, 48.0), devices, STATIC_NMOS, STATIC_PMOS, static_x, spread=STATIC_SPREAD)
    sites, y_track = output_sites(static_trial.columns[-1])

    canvas = Canvas(cell, sites * template.SITE_WIDTH)
    canvas.frame()
    rows = Rows(canvas, devices, nmos, pmos, offset, keep=keep)
    keeper = Rows(canvas, devices, [None] * 3, KEEPER, keeper_x, outer=True)
    static = Rows(canvas, devices, STATIC_NMOS, STATIC_PMOS, static_x, keep=STATIC_KEEP, spread=STATIC_SPREAD)
    check_drawn(devices, rows, keeper, static)
    bank_wiring(canvas, rows, letters)

    # NOD: under the keeper and on the low track to the static section
    drain = keeper_drain(canvas, keeper)
    nod_wiring(canvas, rows, exit_x, max(exit_x, drain))
    wire(canvas, [(exit_x, low), (static.pad("MNN2", "low")[0], low)])
    static.pad("MNI", "low")

    # CLKD: the two precharge pads on the high track, on to the NAND, with the
    # pin over the bank's open PMOS band
    first, _ = rows.pad("MPD1", "high", shift=-JOG)
    rows.pad("MPD2", "high", shift=JOG)
    nand, _ = static.pad("MNN1", "high")
    wire(canvas, [(first, high), (nand, high)])
    clkd_left = rows.strap_x("pmos", "NOD")[-1] + 0.26
    canvas.pin("CLKD", "Metal1", clkd_left, high - 0.08, last_bank + 0.08, high + 0.14)

    # tab up to the landing on the first Metal2 track over the pin
    landing_half = canvas.rules.via1_size / 2 + canvas.rules.via1_metal1_endcap
    clkd_track = ((clkd_left + landing_half) // template.METAL2_PITCH + 1) * template.METAL2_PITCH
    canvas.pin("CLKD", "Metal1", clkd_track - landing_half, high - 0.08, clkd_track + landing_half,
               CLKD_LANDING + landing_half)

    # KB: Metal2 across the band, then under the keeper to its gate
    kb = static.strap("nmos", "KB")
    kb_top = static.strap("pmos", "KB")
    kb_low = (kb.metal_bottom + kb.metal_top) / 2
    kb_high = (kb_top.metal_bottom + kb_top.metal_top) / 2
    metal2_column(canvas, kb.x, kb_low, kb_high, grow={kb_low: "down", kb_high: "up"})
    pad, _ = keeper.pad("MPK", KB_Y, narrow=True)
    wire(canvas, [(kb.x, KB_Y), (pad, KB_Y)])

    # YB: over both bands to the output inverter's gate column
    inverter = static.gate("MNY").x
    wire(canvas, [(static.strap_x("nmos", "YB")[0], over_nmos), (inverter, over_nmos),
                  (inverter, over_pmos), (static.strap_x("pmos", "YB")[0], over_pmos)])
    static.pad("MNY", "low")

    output_pin(canvas, static, "Y", y_track)
    return canvas
