"""Row template shared by every lipipe row cell.

The values follow the kit's sg13g2_stdcell rows (read from sg13g2_inv_1), so our
cells abut the kit's. Everything is in micrometres and is given here once.
"""

HEIGHT = 3.78
SITE = "CoreSite"
SITE_WIDTH = 0.48

# rails, Metal1, full width
VSS_RAIL = (-0.22, 0.22)
VDD_RAIL = (3.56, 4.00)

# tap strips: Activ under each rail, pSD only around the substrate tap
SUBSTRATE_TAP = (-0.15, 0.15)
SUBSTRATE_TAP_PSD = (-0.18, 0.18)
WELL_TAP = (3.63, 3.93)
TAP_CONTACT_PITCH = 0.48

# wells and implants, x given as overhang beyond the cell edges
NWELL_Y = (1.75, 4.17)
NWELL_OVERHANG = 0.24
PSD_PMOS_Y = (1.76, 3.60)
PSD_OVERHANG = 0.07

OUTLINE_LAYER = "prBoundary"

# horizontal Metal3 grid of the kit's technology LEF: nine tracks a row from y = 0
METAL3_PITCH = 0.42
METAL3_TRACKS = 9

# The bias tracks are symmetric about the row's middle, so a flipped row swaps
# them onto each other's track and both stay on the 0.42 um grid.
BIAS_TRACKS = {"VBN": 3, "VBP": 6}


def track_y(index):
    return round(index * METAL3_PITCH, 3)


def bias_track_y(net):
    return track_y(BIAS_TRACKS[net])


def check_width(width):
    sites = width / SITE_WIDTH
    if abs(sites - round(sites)) > 1e-6 or round(sites) < 1:
        raise ValueError(f"cell width {width} um is not a whole number of {SITE_WIDTH} um sites")
    return int(round(sites))


# Device bands. NMOS devices hang from NMOS_TOP and PMOS devices stand on
# PMOS_BOTTOM, so every gate ends at the same height on the band between them.
# The outer limits keep gates pSD.j and pSD.i away from the tap implants.
NMOS_TOP = 1.22
NMOS_LOWEST = 0.48
PMOS_BOTTOM = 2.18
PMOS_HIGHEST = 3.30

# Two horizontal Metal1 tracks fit the band between the rows. Poly contacts sit
# on both, and one gate column can carry a pad on each.
TRACKS = {"low": 1.46, "high": 1.94}

# Wires may also cross a band over its gates on these heights, and under the
# NMOS band. A strap they pass keeps its contacts to the other side, either
# outer (toward its rail) or inner (toward the band between the rows).
OVER_TRACKS = {"nmos": 1.02, "pmos": 2.72}
UNDER_NMOS = 0.52
KEPT_CONTACTS = {
    ("nmos", "outer"): (NMOS_LOWEST, 0.78),
    ("nmos", "inner"): (0.72, NMOS_TOP),
    ("pmos", "outer"): (3.00, PMOS_HIGHEST),
    ("pmos", "inner"): (PMOS_BOTTOM, 2.48),
}

# vertical Metal2 tracks of the kit's technology LEF
METAL2_PITCH = 0.48


def track(name):
    if name in TRACKS:
        return TRACKS[name]
    if name == "under":
        return UNDER_NMOS
    return OVER_TRACKS[name]
