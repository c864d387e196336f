"""The initial propagate and generate gate of the adder."""

import klayout.db as db

from .. import template as t
from ..layout import tech
from ..layout.canvas import Canvas
from ..layout.frame import draw_frame
from . import domino


PG_1 = """
ports A A_N B B_N G G_N P P_N VDD VSS

# G pair, as afkeep_and2dr_1: GX is A over B, GX_N is A_N over B or B_N over an
# always-on pad, and the two B paths share their foot
MNGA     GX    A    GM   nmos w=1.1
MNGAN    GX_N  A_N  GM   nmos w=1.1
MNGB     GM    B    VSS  nmos w=1.2 nf=2
MNGBN    GX_N  B_N  GK   nmos w=0.9
MNGPAD   GK    VDD  VSS  nmos w=1.1

MPGLB    GLX   B    VDD  pmos w=1.0
MPGPRE   GX    GR   GLX  pmos w=1.74
MPGRES1  GRS   VSS  GLX  pmos w=0.15
MPGRES2  GX    VSS  GRS  pmos w=0.15
MPGKEEP  GX    GX_N VDD  pmos w=0.15

MPGLBY1  GLY1  B    VDD  pmos w=0.95
MPGLBN1  GLZ1  B_N  GLY1 pmos w=1.45
MPGPREN1 GX_N  GR   GLZ1 pmos w=1.74
MPGLBY2  GLY2  B    VDD  pmos w=0.95
MPGLBN2  GLZ2  B_N  GLY2 pmos w=1.45
MPGPREN2 GX_N  GR   GLZ2 pmos w=1.74
MPGRESN1 GRSN  VSS  GLZ1 pmos w=0.15
MPGRESN2 GX_N  VSS  GRSN pmos w=0.15
MPGKEEPN GX_N  GX   VDD  pmos w=0.15

MNGI     G     GX   VSS  nmos w=2.2 nf=2
MPGI     G     GX   VDD  pmos w=0.9
MNGIN    G_N   GX_N VSS  nmos w=2.2 nf=2
MPGIN    G_N   GX_N VDD  pmos w=0.9

MNGR1    GR    G    VSS  nmos w=0.15
MNGR2    GR    G_N  VSS  nmos w=0.15
MPGR1    GRR   G    VDD  pmos w=0.6
MPGR2    GR    G_N  GRR  pmos w=0.6

# P pair, the XOR of Figure 23: feet on B and B_N shared by both nodes, A_N over B
# and A over B_N to PX, A over B and A_N over B_N to PX_N
MNPB     PM    B    VSS  nmos w=1.2 nf=2
MNPBN    PK    B_N  VSS  nmos w=1.2 nf=2
MNPANB   PX    A_N  PM   nmos w=1.1
MNPAB    PX_N  A    PM   nmos w=1.1
MNPABN   PX    A    PK   nmos w=1.1
MNPANBN  PX_N  A_N  PK   nmos w=1.1

# both P nodes lock out on B over B_N, each in two stacks with their own precharge
# device, and each has a restorer behind its first stack
MPPLB1   PLY1  B    VDD  pmos w=1.25
MPPLBN1  PLZ1  B_N  PLY1 pmos w=1.15
MPPPRE1  PX    PR   PLZ1 pmos w=1.74
MPPLB2   PLY2  B    VDD  pmos w=1.25
MPPLBN2  PLZ2  B_N  PLY2 pmos w=1.15
MPPPRE2  PX    PR   PLZ2 pmos w=1.74
MPPRES1  PRS   VSS  PLZ1 pmos w=0.15
MPPRES2  PX    VSS  PRS  pmos w=0.15
MPPKEEP  PX    PX_N VDD  pmos w=0.15

MPPLBY1  PLYN1 B    VDD  pmos w=1.25
MPPLBNY1 PLZN1 B_N  PLYN1 pmos w=1.15
MPPPREN1 PX_N  PR   PLZN1 pmos w=1.74
MPPLBY2  PLYN2 B    VDD  pmos w=1.25
MPPLBNY2 PLZN2 B_N  PLYN2 pmos w=1.15
MPPPREN2 PX_N  PR   PLZN2 pmos w=1.74
MPPRESN1 PRSN  VSS  PLZN1 pmos w=0.15
MPPRESN2 PX_N  VSS  PRSN pmos w=0.15
MPPKEEPN PX_N  PX   VDD  pmos w=0.15

MNPI     P     PX   VSS  nmos w=3.0 nf=3
MPPI     P     PX   VDD  pmos w=1.8 nf=2
MNPIN    P_N   PX_N VSS  nmos w=3.0 nf=3
MPPIN    P_N   PX_N VDD  pmos w=1.8 nf=2

MNPR1    PR    P    VSS  nmos w=0.15
MNPR2    PR    P_N  VSS  nmos w=0.15
MPPR1    PRR   P    VDD  pmos w=0.6
MPPR2    PR    P_N  PRR  pmos w=0.6
"""

# The two pairs are placed and routed as two halves of the cell, the P pair on the
# left and the G pair on the right, each with the rows of a cell of its own, so that
# neither pair's wiring has to pass the other's. The inputs gate devices in both halves,
# and each half brings them to drops in a channel at the side where they meet; bars of
# Metal2 across the two channels then join the drops.

# P row from the left, and N row with the left edge of each chain; the third field
# lists the regions of a chain that get no contacts
P_HALF_P = [
    ("p_out_n", ["P_N", "MPPIN", "VDD", "MPPIN", "P_N"], ()),
    ("p_out", ["PR", "MPPR2", "PRR", "MPPR1", "P", "MPPI", "VDD", "MPPI", "P"], (2,)),
    ("p_stacks_n", ["VDD", "MPPKEEPN", "PX_N", "MPPPREN1", "PLZN1", "MPPLBNY1", "PLYN1", "MPPLBY1", "VDD", "MPPLBY2",
                    "PLYN2", "MPPLBNY2", "PLZN2", "MPPPREN2", "PX_N", "MPPRESN2", "PRSN", "MPPRESN1", "PLZN1"],
     (6, 10, 12, 16)),
    ("p_stacks", ["VDD", "MPPKEEP", "PX", "MPPPRE1", "PLZ1", "MPPLBN1", "PLY1", "MPPLB1", "VDD", "MPPLB2", "PLY2",
                  "MPPLBN2", "PLZ2", "MPPPRE2", "PX", "MPPRES2", "PRS", "MPPRES1", "PLZ1"], (6, 10, 12, 16)),
]
P_HALF_GAPS = [2.4, 2.4, 2.4]
P_HALF_N = [
    ("p_nor", ["VSS", "MNPR1", "PR", "MNPR2", "VSS"], (), 10.5),
    ("p_inv_n", ["P_N", "MNPIN", "VSS", "MNPIN", "P_N", "MNPIN", "VSS"], (), 1.2),
    ("p_inv", ["P", "MNPI", "VSS", "MNPI", "P", "MNPI", "VSS"], (), 4.3),
    ("p_pull", ["PX", "MNPANB", "PM", "MNPB", "VSS", "MNPB", "PM", "MNPAB", "PX_N", "MNPANBN", "PK", "MNPBN", "VSS",
                "MNPBN", "PK", "MNPABN", "PX"], (), 14.5),
]
P_HALF_SITES = 49
P_HALF_ORDER = ("A", "A_N", "B", "B_N", "P", "P_N", "PX", "PX_N", "PR", "PM", "PK", "PLZ1", "PLZN1", "VSS", "VDD")

# the G half keeps the rows of afkeep_and2dr_1, moved right by its channel, with its nets and devices renamed
# as in PG_1: Y and Y_N become G and G_N, inner nets and devices take a G
CHANNEL = 4
G_SHIFT = CHANNEL * t.VERTICAL_PITCH
SHARED_NETS = ("VDD", "VSS", "A", "A_N", "B", "B_N")


def g_net(net):
    return {"Y": "G", "Y_N": "G_N"}.get(net, net if net in SHARED_NETS else f"G{net}")


def g_items(items):
    """A chain of afkeep_and2dr_1 in the G half's names: nets at even places, devices (MN..., MP...) at odd."""
    return [f"{item[:2]}G{item[2:]}" if place % 2 else g_net(item) for place, item in enumerate(items)]


G_HALF_P = [(f"g_{name}", g_items(items), bare) for name, items, bare in domino.AND2DR_P]
G_HALF_GAPS = list(domino.AND2DR_GAPS)
G_HALF_N = [(f"g_{name}", g_items(items), bare, round(left + G_SHIFT, 3))
            for name, items, bare, left in domino.AND2DR_N]
G_HALF_SITES = domino.AND2DR_SITES + CHANNEL
G_HALF_ORDER = tuple(g_net(net) for net in domino.AND2DR_ORDER)

PG_SITES = P_HALF_SITES + G_HALF_SITES
INPUTS = ("A", "A_N", "B", "B_N")

# Drops and bars, inner pair first: the inner bars lie lowest, so that each bar passes
# above the drops of the pairs inside it. The drops of the P half take the last tracks
# of its channel from the right, and those of the G half the first of its own.
BARS = ("A_N", "A", "B_N", "B")
BAR_HEIGHTS = (3.4, 3.85, 4.3, 4.75)
DROP_FOOT = 2.3


def drops(canvas, side):
    """The drops of one half and its share of the bars, up to its edge at the channel."""
    half = tech.METAL2_WIDTH / 2
    tracks = t.tracks(canvas.width)
    for order, (net, height) in enumerate(zip(BARS, BAR_HEIGHTS)):
        if side == "P":
            x = tracks[-1 - order]
            edge = canvas.width
        else:
            x = tracks[order]
            edge = 0
        canvas.box("Metal2", x - half, DROP_FOOT, x + half, height + half, net=net)
        canvas.box("Metal2", min(x, edge) - (half if edge else 0), height - half, max(x, edge) + (half if not edge else 0),
                   height + half, net=net)


def half(name, sites, circuit, p_chains, gaps, n_chains, order, outputs, side, inputs, left=t.DEVICE_EDGE):
    """One half drawn and routed on a canvas of its own, whose frame only guides the router."""
    sub = Canvas(name)
    sub.width = round(sites * t.SITE_WIDTH, 3)
    draw_frame(sub, sub.width)
    guides = len(sub.metal)
    sub.cell.clear_shapes()
    sub.pins = {}
    domino.draw_rows(sub, circuit, p_chains, n_chains, order, inputs=inputs, outputs=outputs, gaps=gaps,
                     extra=lambda drawn: drops(drawn, side), left=left)
    return sub, guides


def place(canvas, sub, guides, offset):
    shift = db.Trans(round(offset / tech.DBU), 0)
    for key, layer in sub.layers.items():
        canvas.cell.shapes(canvas.layers[key]).insert(sub.cell.shapes(layer), shift)
    for net, layer, left, bottom, right, top in sub.metal[guides:]:
        canvas.metal.append((net, layer, round(left + offset, 3), bottom, round(right + offset, 3), top))
    for net, pin in sub.pins.items():
        shapes = [(layer, round(x0 + offset, 3), y0, round(x1 + offset, 3), y1) for layer, x0, y0, x1, y1 in pin["shapes"]]
        canvas.pins.setdefault(net, {"use": pin["use"], "direction": pin["direction"], "shapes": []})["shapes"] += shapes


def draw_pg(canvas, circuit):
    p_half, p_guides = half(f"{canvas.name}_p", P_HALF_SITES, circuit, P_HALF_P, P_HALF_GAPS, P_HALF_N, P_HALF_ORDER,
                            ("P", "P_N"), "P", ())
    g_half, g_guides = half(f"{canvas.name}_g", G_HALF_SITES, circuit, G_HALF_P, G_HALF_GAPS, G_HALF_N, G_HALF_ORDER,
                            ("G", "G_N"), "G", INPUTS, t.DEVICE_EDGE + G_SHIFT)
    place(canvas, p_half, p_guides, 0)
    place(canvas, g_half, g_guides, p_half.width)
