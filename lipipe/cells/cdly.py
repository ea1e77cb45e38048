"""lipipe_cdly: CLKD follows CLK after two current-starved inverters.

Each starved inverter is followed by a plain inverter that restores the edge. The
two starved stages share one diffusion around a common rail column, so their
VBN gates and their VBP gates are each one poly piece with a single contact. The
restoring inverters sit at the two ends, where their inputs are reached over the
rail columns, and R1 crosses the cell on Metal2 above the NMOS row.
"""

from lipipe import template
from lipipe.draw import Canvas

NAME = "lipipe_cdly"
WIDTH = 12 * template.SITE_WIDTH

# diffusion rows
NMOS = (0.48, 1.22)
PMOS = (2.18, 3.30)

# poly contact rows in the band between them
LOW_TRACK = 1.52
HIGH_TRACK = 1.86

SWITCH_L = 0.13
STARVE_L = 0.30

# R1 crosses on Metal2 at this height
CROSSING_Y = 0.80

# column spacing
END_TO_STRAP = 0.15
STRAP_TO_GATE = 0.19
SERIES_GAP = 0.70
RAIL_COLUMN = 0.38
GROUP_GAP = 0.21


def _strap(canvas, x, net=None, through=True):
    """Contacted source/drain column on both rows; joined through the band when it is one net."""
    n_low, n_high = canvas.contact_column(x, *NMOS)
    p_low, p_high = canvas.contact_column(x, *PMOS, from_top=True)
    if through:
        canvas.metal1(x - 0.08, n_high - 0.01, x + 0.08, p_low + 0.01)
    return n_low, p_high


def _rail_strap(canvas, x):
    n_low, _ = canvas.contact_column(x, *NMOS)
    _, p_high = canvas.contact_column(x, *PMOS, from_top=True)
    canvas.metal1(x - 0.08, template.VSS_RAIL[1] - 0.01, x + 0.08, n_low + 0.01)
    canvas.metal1(x - 0.08, p_high - 0.01, x + 0.08, template.VDD_RAIL[0] + 0.01)


def _switch_gate(canvas, x, pad_x, pad_y):
    """Gate over both rows with its poly pad, contact and a vertical Metal1 stub."""
    canvas.gate(x, SWITCH_L, NMOS[0], PMOS[1])
    canvas.poly_contact(pad_x, pad_y, metal_vertical=True)


def build():
    canvas = Canvas(NAME, WIDTH)
    canvas.frame()
    cap = canvas.rules.poly_endcap

    # column positions
    left = (WIDTH - 5.36) / 2
    x_r1 = left + END_TO_STRAP
    x_c1 = x_r1 + STRAP_TO_GATE
    x_rail_l = x_c1 + SWITCH_L + STRAP_TO_GATE
    right_l = x_rail_l + END_TO_STRAP

    left_m = right_l + GROUP_GAP
    x_s1 = left_m + END_TO_STRAP
    x_b1 = x_s1 + STRAP_TO_GATE
    x_a1 = x_b1 + SWITCH_L + SERIES_GAP
    x_rail_m = x_a1 + STARVE_L + STRAP_TO_GATE
    x_a2 = x_a1 + STARVE_L + RAIL_COLUMN
    x_b2 = x_a2 + STARVE_L + SERIES_GAP
    x_s2 = x_b2 + SWITCH_L + STRAP_TO_GATE
    right_m = x_s2 + END_TO_STRAP

    left_r = right_m + GROUP_GAP
    x_rail_r = left_r + END_TO_STRAP
    x_c2 = x_rail_r + STRAP_TO_GATE
    x_clkd = x_c2 + SWITCH_L + STRAP_TO_GATE
    right_r = x_clkd + END_TO_STRAP

    # diffusion
    for x1, x2 in ((left, right_l), (left_m, right_m), (left_r, right_r)):
        canvas.diffusion(x1, x2, *NMOS)
        canvas.diffusion(x1, x2, *PMOS)

    # rails and straps
    for x in (x_rail_l, x_rail_m, x_rail_r):
        _rail_strap(canvas, x)
    for x in (x_r1, x_s1, x_s2, x_clkd):
        _strap(canvas, x)

    # restoring inverters, inputs S1 and S2 on the low track
    _switch_gate(canvas, x_c1, x_c1 + 0.15, LOW_TRACK)
    canvas.metal1_path([(x_c1 + 0.15, LOW_TRACK), (x_s1, LOW_TRACK)])
    _switch_gate(canvas, x_c2, x_c2 - 0.02, LOW_TRACK)
    canvas.metal1_path([(x_s2, LOW_TRACK), (x_c2 - 0.02, LOW_TRACK)])

    # starved switches: CLK pin on B1, R1 into B2 from below
    _switch_gate(canvas, x_b1, x_b1 + 0.15, HIGH_TRACK)
    canvas.pin("CLK", "Metal1", x_b1 + 0.07, HIGH_TRACK - 0.13, x_b1 + 0.23, 2.90)
    _switch_gate(canvas, x_b2, x_b2 - 0.02, LOW_TRACK)
    canvas.metal1(x_b2 - 0.10, CROSSING_Y, x_b2 + 0.06, LOW_TRACK)
    canvas.via1(x_r1, CROSSING_Y)
    canvas.via1(x_b2 - 0.06, CROSSING_Y, metal1=False)
    canvas.box("Metal1", x_b2 - 0.165, CROSSING_Y - 0.145, x_b2 + 0.045, CROSSING_Y + 0.145)
    canvas.metal2_path([(x_r1, CROSSING_Y), (x_b2 - 0.06, CROSSING_Y)])

    # starvers: VBN poly joins both NMOS starvers below, VBP poly both PMOS starvers above
    bar_low = (NMOS[1] + cap, NMOS[1] + cap + 0.13)
    bar_high = (PMOS[0] - cap - 0.13, PMOS[0] - cap)
    for x in (x_a1, x_a2):
        canvas.box("GatPoly", x, NMOS[0] - cap, x + STARVE_L, bar_low[1])
        canvas.box("GatPoly", x, bar_high[0], x + STARVE_L, PMOS[1] + cap)
    canvas.box("GatPoly", x_a1, bar_low[0], x_a2 + STARVE_L, bar_low[1])
    canvas.box("GatPoly", x_a1, bar_high[0], x_a2 + STARVE_L, bar_high[1])

    vbn_x = x_a1 - 0.15
    canvas.poly_contact(vbn_x, LOW_TRACK)
    canvas.metal1(vbn_x - 0.145, LOW_TRACK - 0.105, vbn_x + 0.145, template.bias_track_y("VBN") + 0.105)
    canvas.bias_pin("VBN", vbn_x, template.bias_track_y("VBN"))

    vbp_x = x_a2 + STARVE_L + 0.15
    canvas.poly_contact(vbp_x, HIGH_TRACK)
    canvas.metal1(vbp_x - 0.145, HIGH_TRACK - 0.105, vbp_x + 0.145, template.bias_track_y("VBP") + 0.105)
    canvas.bias_pin("VBP", vbp_x, template.bias_track_y("VBP"))

    # output pin on the last strap
    canvas.pin("CLKD", "Metal1", x_clkd - 0.08, NMOS[0] + 0.02, x_clkd + 0.08, PMOS[1] - 0.02)
    return canvas
