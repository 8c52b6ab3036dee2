"""Physical conventions of the library, in nm, shared with the kit's cells."""

ROW_HEIGHT = 3780
SITE_WIDTH = 480
SITE_NAME = "CoreSite"

VSS_RAIL = (-220, 220)
VDD_RAIL = (3560, 4000)
SUBSTRATE_TIE = (-150, 150)
WELL_TIE = (3630, 3930)
TIE_CONTACT_OFFSET = 240
NWELL = (1750, 4170)
NWELL_OVERHANG = 240

ACCESS_X_PITCH = 480
ACCESS_Y_PITCH = 420
ACCESS_Y_INDICES = range(2, 8)

METAL2_SIDE_CLEARANCE = 100

SUPPLIES = ("VDD", "VSS")


def access_points(width_sites):
    """Pin access points of a cell of the given width, in nm."""
    return [(ACCESS_X_PITCH * i, ACCESS_Y_PITCH * j)
            for i in range(1, width_sites)
            for j in ACCESS_Y_INDICES]
