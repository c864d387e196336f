"""Self-resetting dual-rail cells."""

from .. import template as t
from ..layout import route, router, rows, tech

AND2DR_SITES = 32

AND2DR_1 = """
ports A A_N B B_N Y Y_N VDD VSS

# pulldowns: two series devices on every path, no foot
MNB     X    B    M    nmos w=1.0
MNA     M    A    VSS  nmos w=1.0
MNBN    X_N  B_N  M    nmos w=1.0
MNAN    X_N  A_N  K    nmos w=1.0
MNDUM   K    VDD  VSS  nmos w=0.8

# precharge of X: two lockout stacks, each with its own precharge device, and a
# restorer behind the first
MPLA1   L1A  A    VDD  pmos w=1.74
MPLB1   L2A  B    L1A  pmos w=1.74
MPPRE1  X    R    L2A  pmos w=1.74
MPLA2   L1B  A    VDD  pmos w=1.74
MPLB2   L2B  B    L1B  pmos w=1.74
MPPRE2  X    R    L2B  pmos w=1.74
MPRES1  RS   VSS  L2A  pmos w=0.15
MPRES2  X    VSS  RS   pmos w=0.15
MPKEEP  X    X_N  VDD  pmos w=0.15

# precharge of X_N
MPLAN1  L3A  A_N  VDD  pmos w=1.74
MPLBN1  L4A  B_N  L3A  pmos w=1.74
MPPREN1 X_N  R    L4A  pmos w=1.74
MPLAN2  L3B  A_N  VDD  pmos w=1.74
MPLBN2  L4B  B_N  L3B  pmos w=1.74
MPPREN2 X_N  R    L4B  pmos w=1.74
MPRESN1 RSN  VSS  L4A  pmos w=0.15
MPRESN2 X_N  VSS  RSN  pmos w=0.15
MPKEEPN X_N  X    VDD  pmos w=0.15

# output inverters
MNI     Y    X    VSS  nmos w=2.2 nf=2
MPI     Y    X    VDD  pmos w=1.74
MNIN    Y_N  X_N  VSS  nmos w=2.2 nf=2
MPIN    Y_N  X_N  VDD  pmos w=1.74

# reset NOR
MNR1    R    Y    VSS  nmos w=0.15
MNR2    R    Y_N  VSS  nmos w=0.15
MPR1    RR   Y    VDD  pmos w=0.6
MPR2    R    Y_N  RR   pmos w=0.6
"""


GAP = tech.ACTIV_SPACE
# supply contacts keep to the rail's end of their region, leaving the rest to wires
SUPPLY_REACH = 0.64
PAD_ROW_COST = 4.0
# Metal2 is for what Metal1 cannot close, so that the block's own wires find free tracks
METAL2_COST = 2.0
METAL2_CLEAN_TRACK = 2.0

# P row from the left, and N row with the left edge of each chain; the third field
# lists the regions of a chain that get no contacts
AND2DR_P = [
    ("restore", ["L2A", "MPRES1", "RS", "MPRES2", "X"], (2,)),
    ("stack", ["VDD", "MPLA1", "L1A", "MPLB1", "L2A", "MPPRE1", "X", "MPPRE2", "L2B", "MPLB2", "L1B", "MPLA2",
               "VDD", "MPKEEP", "X"], (2, 8, 10)),
    ("out", ["Y", "MPI", "VDD", "MPR1", "RR", "MPR2", "R"], (4,)),
    ("out_n", ["Y_N", "MPIN", "VDD"], ()),
    ("stack_n", ["X_N", "MPKEEPN", "VDD", "MPLAN2", "L3B", "MPLBN2", "L4B", "MPPREN2", "X_N", "MPPREN1", "L4A",
                 "MPLBN1", "L3A", "MPLAN1", "VDD"], (4, 6, 12)),
    ("restore_n", ["X_N", "MPRESN2", "RSN", "MPRESN1", "L4A"], (2,)),
]
AND2DR_N = [
    ("pull", ["VSS", "MNA", "M", "MNB", "X"], (), 2.9),
    ("inv", ["VSS", "MNI", "Y", "MNI", "VSS"], (), 5.6),
    ("nor", ["VSS", "MNR1", "R", "MNR2", "VSS"], (), 7.13),
    ("inv_n", ["VSS", "MNIN", "Y_N", "MNIN", "VSS"], (), 8.85),
    ("pull_n", ["M", "MNBN", "X_N", "MNAN", "K", "MNDUM", "VSS"], (4,), 10.4),
]
# an order in which every net routes at the first attempt
AND2DR_ORDER = ("B_N", "X_N", "L4A", "A", "B", "A_N", "Y", "Y_N", "M", "R", "X", "VSS", "VDD", "L2A")


def draw_and2dr(canvas, circuit):
    return draw_rows(canvas, circuit, AND2DR_P, AND2DR_N, AND2DR_ORDER, inputs=("A", "A_N", "B", "B_N"),
                     outputs=("Y", "Y_N"))


def supply_span(kind, width):
    width = max(width, rows.MIN_CONTACTED)
    bottom, top = rows.extent(kind, width)
    full = rows.default_span(kind, width)
    if kind == "nmos":
        return (full[0], min(full[1], bottom + SUPPLY_REACH))
    return (max(full[0], top - SUPPLY_REACH), full[1])


def widths_around(items, widths, index):
    return max(widths[items[side]] for side in (index - 1, index + 1) if 0 <= side < len(items))


def draw_rows(canvas, circuit, p_chains, n_chains, order, inputs, outputs, attempts=10):
    """Place the chains, contact every gate, tie the supplies and route the rest."""
    widths = {device.name: device.finger_width for device in circuit.devices}
    gate_net = {device.name: device.gate for device in circuit.devices}
    chains = {}
    x = t.DEVICE_EDGE
    for name, items, bare in p_chains:
        spans = {index: supply_span("pmos", widths_around(items, widths, index))
                 for index, item in enumerate(items) if item == "VDD"}
        chains[name] = rows.draw_chain(canvas, "pmos", x, items, widths, spans=spans, bare=bare)
        x = round(chains[name].activ[2] + GAP, 4)
    for name, items, bare, left in n_chains:
        spans = {index: supply_span("nmos", widths_around(items, widths, index))
                 for index, item in enumerate(items) if item == "VSS"}
        chains[name] = rows.draw_chain(canvas, "nmos", left, items, widths, spans=spans, bare=bare)
    for chain in chains.values():
        # fingers of one device share a single gate contact
        for device, xs in chain.gates.items():
            if len(xs) > 1:
                rows.poly_link(canvas, chain.kind, xs[0], xs[-1])
            rows.gate_pad(canvas, chain.kind, xs[0], net=gate_net[device])
        supply = "VSS" if chain.kind == "nmos" else "VDD"
        for region in chain.regions:
            if region.net == supply and region.contacts:
                low, high = (0, region.contacts[0]) if supply == "VSS" else (region.contacts[1], t.HEIGHT)
                route.stub(canvas, region.x, low, high, net=supply)
    tracks = t.inner_tracks(canvas.width)
    pins = {net: (tracks, t.PIN_BAND[0], t.PIN_BAND[1], 2) for net in (*inputs, *outputs)}
    costly = [(layer, 0, low, canvas.width, high, PAD_ROW_COST) for layer in ("Metal1", "Metal2")
              for low, high in t.PAD_ROWS]
    costly.append(("Metal2", 0, 0, canvas.width, t.HEIGHT, METAL2_COST))
    band = t.METAL2_EDGE_BAND
    keepouts = [("Metal2", 0, 0, canvas.width, band), ("Metal2", 0, t.HEIGHT - band, canvas.width, t.HEIGHT)]
    router.route_all(canvas, canvas.width, t.HEIGHT, order, keepouts, costly, attempts=attempts, pins=pins,
                     directions=dict.fromkeys(outputs, "OUTPUT"), tracks=(t.tracks(canvas.width), METAL2_CLEAN_TRACK))
    return chains
