"""Layout of lipipe_bias, the bias generator that sets VBN and VBP for the delay cells.

Each row holds one diffusion strip with its devices in series along x, so the
long channels lie along the row. The NMOS row is VBP, MNREF, VSS, MNC, VSS, MND,
VBN and the PMOS row is VBP, MPD, VDD, MPC, VDD, MPM, VBN, so the two diode nodes
are plain Metal1 columns at the ends. All PMOS gates are VBP and are joined by a
poly bar above their row, and the VBN gates MNC and MND by a bar below theirs.
"""

from lipipe import template
from lipipe.draw import Canvas

NAME = "lipipe_bias"
SITES = 11

# diffusion rows, the channel widths of the schematic
NMOS_Y = (0.50, 1.24)
PMOS_Y = (2.08, 3.20)

# channel lengths of the schematic
LENGTHS = {"MNREF": 1.00, "MNC": 2.00, "MND": 0.30, "MPD": 0.30, "MPC": 2.00, "MPM": 0.30}

# poly contact centres in the band between the rows
NMOS_POLY_Y = 1.48
PMOS_POLY_Y = 1.84


def place_row(x, lengths, end, step):
    """Contact centres and gate spans for gates in series, each with a contact column on both sides."""
    contacts = [x + end]
    gates = []
    for length in lengths:
        start = contacts[-1] + step
        gates.append((start, start + length))
        contacts.append(start + length + step)
    return contacts, gates


def via_height(canvas, net, strap_y):
    """Height of a bias pin's Via1 on its diode column, with its Metal1 pad clear of the gate strap at strap_y."""
    r = canvas.rules
    clear = strap_y + r.cont_size / 2 + r.metal1_space + r.via1_size / 2 + r.via1_metal1_enclosure
    return canvas.snap(max(template.bias_track_y(net), clear))


def column(canvas, x, rows, rail=None):
    """Contact columns on the given diffusion rows at x, joined in Metal1 and run to a rail if given."""
    half = canvas.rules.metal1_width / 2
    spans = [canvas.contact_column(x, y1, y2) for y1, y2 in rows]
    low = min(span[0] for span in spans)
    high = max(span[1] for span in spans)
    if rail == "VSS":
        low = template.VSS_RAIL[1]
    elif rail == "VDD":
        high = template.VDD_RAIL[0]
    canvas.metal1(x - half, low, x + half, high)


def build():
    canvas = Canvas(NAME, SITES * template.SITE_WIDTH)
    canvas.frame()
    r = canvas.rules
    half = r.metal1_width / 2
    end = r.cont_activ_enclosure + r.cont_size / 2
    step = r.cont_size / 2 + r.cont_to_gate
    pad = r.cont_size / 2 + r.cont_poly_enclosure

    # NMOS row, centred in the cell
    nmos_lengths = [LENGTHS[name] for name in ("MNREF", "MNC", "MND")]
    row_length = 2 * end + sum(nmos_lengths) + 2 * step * len(nmos_lengths)
    left = canvas.snap((canvas.width - row_length) / 2)
    right = left + row_length
    contacts, gates = place_row(left, nmos_lengths, end, step)
    vbp_x, vss_left_x, vss_right_x, vbn_x = contacts
    mnref, mnc, mnd = gates

    # PMOS row, with the diode nodes and MPM above their NMOS partners
    mpd = (vbp_x + step, vbp_x + step + LENGTHS["MPD"])
    mpm = mnd
    vdd_left_x = mpd[1] + r.poly_space + pad
    mpc = (vdd_left_x + step, vdd_left_x + step + LENGTHS["MPC"])
    vdd_right_x = canvas.snap((mpc[1] + mpm[0]) / 2)
    if mpm[0] - mpc[1] < 2 * step:
        raise ValueError("no room for the VDD contacts between MPC and MPM")

    # The MNREF gate contact sits under the left VDD column, clear of the MPD contact pad.
    if not mnref[0] + pad <= vdd_left_x <= mnref[1] - pad:
        raise ValueError("the MNREF gate contact does not fit on its gate")

    # diffusion
    canvas.diffusion(left, right, *NMOS_Y)
    canvas.diffusion(left, right, *PMOS_Y)

    # NMOS gates and the VBN bar next to the substrate tap
    bar_low = template.SUBSTRATE_TAP[1] + r.poly_to_activ
    canvas.gate(mnref[0], LENGTHS["MNREF"], *NMOS_Y)
    for gate in (mnc, mnd):
        canvas.gate(gate[0], gate[1] - gate[0], *NMOS_Y)
        canvas.box("GatPoly", gate[0], bar_low, gate[1], NMOS_Y[0])
    canvas.box("GatPoly", mnc[0], bar_low, mnd[1], bar_low + r.poly_width)

    # PMOS gates and the VBP bar next to the well tap
    bar_high = template.WELL_TAP[0] - r.poly_to_activ
    for gate in (mpd, mpc, mpm):
        canvas.gate(gate[0], gate[1] - gate[0], *PMOS_Y)
        canvas.box("GatPoly", gate[0], PMOS_Y[1], gate[1], bar_high)
    canvas.box("GatPoly", mpd[0], bar_high - r.poly_width, mpm[1], bar_high)

    # gate contacts
    mpd_x = (mpd[0] + mpd[1]) / 2
    mnd_x = (mnd[0] + mnd[1]) / 2
    canvas.box("GatPoly", mpd[0], PMOS_POLY_Y, mpd[1], PMOS_Y[0])
    canvas.poly_contact(mpd_x, PMOS_POLY_Y)
    canvas.box("GatPoly", mnd[0], NMOS_Y[1], mnd[1], NMOS_POLY_Y)
    canvas.poly_contact(mnd_x, NMOS_POLY_Y)
    canvas.box("GatPoly", vdd_left_x - pad, NMOS_Y[1], vdd_left_x + pad, NMOS_POLY_Y)
    canvas.poly_contact(vdd_left_x, NMOS_POLY_Y, metal_vertical=True)

    # source and drain columns
    column(canvas, vbp_x, (NMOS_Y, PMOS_Y))
    column(canvas, vbn_x, (NMOS_Y, PMOS_Y))
    column(canvas, vss_left_x, (NMOS_Y,), rail="VSS")
    column(canvas, vss_right_x, (NMOS_Y,), rail="VSS")
    column(canvas, vdd_right_x, (PMOS_Y,), rail="VDD")

    # MNREF is held on by VDD through the left VDD column.
    column(canvas, vdd_left_x, (PMOS_Y,), rail="VDD")
    canvas.metal1(vdd_left_x - half, NMOS_POLY_Y, vdd_left_x + half, PMOS_Y[0] + r.cont_activ_enclosure)

    # diode gates to their drains
    contact_half = r.cont_size / 2
    canvas.metal1(vbp_x, PMOS_POLY_Y - contact_half, mpd_x, PMOS_POLY_Y + contact_half)
    canvas.metal1(mnd_x, NMOS_POLY_Y - contact_half, vbn_x, NMOS_POLY_Y + contact_half)

    # bias pins on the diode columns
    canvas.bias_pin("VBN", vbn_x, via_height(canvas, "VBN", NMOS_POLY_Y))
    canvas.bias_pin("VBP", vbp_x, via_height(canvas, "VBP", PMOS_POLY_Y))
    return canvas
