"""Numbers of the Afkeep cell template, in um unless named otherwise.

The layout generators, the cell router, the LEF, track and pin-rule writers and the
reference manual's table read the template from here.
"""

from .layout import tech

GRID = 0.005

# rows and tracks
TRACK = 0.42
TRACKS = 13
HEIGHT = round(TRACKS * TRACK, 3)
SITE_NAME = "AfkeepSite"
SITE_WIDTH = 0.48
HORIZONTAL_PITCH = TRACK
HORIZONTAL_OFFSET = 0.0
VERTICAL_PITCH = 0.48
VERTICAL_OFFSET = 0.24
HORIZONTAL_LAYERS = ("Metal1", "Metal3", "Metal5")
VERTICAL_LAYERS = ("Metal2", "Metal4")

# supply rails on Metal1, centred on the bottom (VSS) and top (VDD) edges
RAIL_WIDTH = 0.44

# guard rings: an edge strip under each rail, a middle strip on each side of
# the NWell edge, and a vertical bar at each cell edge. Contacts on the edge
# strips sit on every site centre, so that rows sharing a rail draw the same cuts.
EDGE_STRIP_WIDTH = 0.30
MIDDLE_STRIP_WIDTH = 0.15
BAR_WIDTH = 0.32
P_MIDDLE_STRIP = (2.02, 2.17)
N_MIDDLE_STRIP = (2.65, 2.80)
BAR_CONTACT_X = (0.09, 0.25)
BAR_METAL_WIDTH = 0.25

# wells and implants
NWELL_EDGE = 2.41
NWELL_TOP = 5.85
NWELL_SIDE = 0.24
PSD_EDGE_STRIP = (-0.18, 0.18)
PSD_MIDDLE_STRIP = (1.99, 2.41)
PSD_PMOS = (2.83, 5.28)
PSD_BAR_SIDE = 0.03

# device zones: NMOS diffusion is aligned to its top, PMOS diffusion to its bottom,
# and each row has its gate contacts on the side facing the NWell edge
NMOS_ZONE = (0.48, 1.58)
PMOS_ZONE = (3.24, 4.98)
NMOS_GATE_CONTACT = (1.72, 1.88)
PMOS_GATE_CONTACT = (2.94, 3.10)
NMOS_MAX_FINGER = round(NMOS_ZONE[1] - NMOS_ZONE[0], 3)
PMOS_MAX_FINGER = round(PMOS_ZONE[1] - PMOS_ZONE[0], 3)
DEVICE_EDGE = 0.53
GATE_EDGE = 0.65

# source and drain contacts stay clear of the gate contact rows
NMOS_CONTACT_TOP = 1.44
PMOS_CONTACT_BOTTOM = 3.38

# the first and last vertical track of a cell sit beside the edge bars' Metal1
PIN_TRACK_MARGIN = 1

# pins are reached between the Metal1 of the two gate contact rows, and wires that
# run along a row pay extra so as to leave room for the contacts' own wiring
PIN_BAND = (round(NMOS_GATE_CONTACT[1] + tech.METAL1_ENDCAP, 3), round(PMOS_GATE_CONTACT[0] - tech.METAL1_ENDCAP, 3))
PAD_ROW_MARGIN = round(tech.METAL1_ENDCAP + tech.METAL1_SPACE / 2, 3)
PAD_ROWS = tuple((round(row[0] - PAD_ROW_MARGIN, 3), round(row[1] + PAD_ROW_MARGIN, 3))
                 for row in (NMOS_GATE_CONTACT, PMOS_GATE_CONTACT))

# cell Metal2 keeps clear of the power grid's via pads, which cover the whole rail
# width and run over 1 um, so the wide-metal spacing of rule M2.e applies to them
METAL2_EDGE_BAND = round(RAIL_WIDTH / 2 + tech.METAL2_WIDE_SPACE, 3)


def tracks(width):
    """x of every vertical track over a cell of this width."""
    return [round(VERTICAL_OFFSET + index * VERTICAL_PITCH, 3) for index in range(round(width / VERTICAL_PITCH))]


def inner_tracks(width):
    """x of the vertical tracks over a cell from which its pins are reached."""
    found = tracks(width)
    return found[PIN_TRACK_MARGIN:len(found) - PIN_TRACK_MARGIN]
