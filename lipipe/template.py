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
BIAS_TRACKS = {"VBN": 4, "VBP": 5}


def track_y(index):
    return round(index * METAL3_PITCH, 3)


def bias_track_y(net):
    return track_y(BIAS_TRACKS[net])


def check_width(width):
    sites = width / SITE_WIDTH
    if abs(sites - round(sites)) > 1e-6 or round(sites) < 1:
        raise ValueError(f"cell width {width} um is not a whole number of {SITE_WIDTH} um sites")
    return int(round(sites))
