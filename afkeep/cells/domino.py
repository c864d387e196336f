"""Self-resetting dual-rail cells."""

from .. import template as t
from ..layout import route, router, rows, tech

AND2DR_SITES = 32

AND2DR_1 = """
ports A A_N B B_N Y Y_N VDD VSS

# pulldowns: two series devices on every path, with B or B_N at the foot; X is A
# over B, X_N is A_N over B or B_N over an always-on pad, and the two B paths share
# their foot
MNA     X    A    M    nmos w=1.1
MNAN    X_N  A_N  M    nmos w=1.1
MNB     M    B    VSS  nmos w=1.2 nf=2
MNBN    X_N  B_N  K    nmos w=0.9
MNPAD   K    VDD  VSS  nmos w=1.1

# precharge of X through its lockout on B, with the restorer behind the lockout
MPLB    LX   B    VDD  pmos w=1.0
MPPRE   X    R    LX   pmos w=1.74
MPRES1  RS   VSS  LX   pmos w=0.15
MPRES2  X    VSS  RS   pmos w=0.15
MPKEEP  X    X_N  VDD  pmos w=0.15

# precharge of X_N through its lockout on B and B_N, in two stacks that each have
# their own precharge device; B and B_N load their driver alike
MPLBY1  LY1  B    VDD  pmos w=0.95
MPLBN1  LZ1  B_N  LY1  pmos w=1.45
MPPREN1 X_N  R    LZ1  pmos w=1.74
MPLBY2  LY2  B    VDD  pmos w=0.95
MPLBN2  LZ2  B_N  LY2  pmos w=1.45
MPPREN2 X_N  R    LZ2  pmos w=1.74
MPRESN1 RSN  VSS  LZ1  pmos w=0.15
MPRESN2 X_N  VSS  RSN  pmos w=0.15
MPKEEPN X_N  X    VDD  pmos w=0.15

# output inverters
MNI     Y    X    VSS  nmos w=2.2 nf=2
MPI     Y    X    VDD  pmos w=1.2
MNIN    Y_N  X_N  VSS  nmos w=2.2 nf=2
MPIN    Y_N  X_N  VDD  pmos w=1.2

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
# pin landings may lie anywhere over the device rows
PIN_REACH = (t.NMOS_ZONE[0], t.PMOS_ZONE[1])
# Metal2 is for what Metal1 cannot close, so that the block's own wires find free tracks
METAL2_COST = 2.0
METAL2_CLEAN_TRACK = 2.0

# P row from the left, and N row with the left edge of each chain; the third field
# lists the regions of a chain that get no contacts
AND2DR_P = [
    ("stack_n", ["LZ1", "MPRESN1", "RSN", "MPRESN2", "X_N", "MPPREN2", "LZ2", "MPLBN2", "LY2", "MPLBY2", "VDD",
                 "MPLBY1", "LY1", "MPLBN1", "LZ1", "MPPREN1", "X_N", "MPKEEPN", "VDD"], (2, 6, 8, 12)),
    ("stack", ["X", "MPKEEP", "VDD", "MPLB", "LX", "MPPRE", "X", "MPRES2", "RS", "MPRES1", "LX"], (8,)),
    ("out", ["Y", "MPI", "VDD", "MPR1", "RR", "MPR2", "R"], (4,)),
    ("out_n", ["VDD", "MPIN", "Y_N"], ()),
]
# the space after each P chain, to leave channels for wires
AND2DR_GAPS = [1.1, 1.1, 1.1]
AND2DR_N = [
    ("pull", ["VSS", "MNPAD", "K", "MNBN", "X_N", "MNAN", "M", "MNB", "VSS", "MNB", "M", "MNA", "X"], (2,), 2.69),
    ("inv", ["VSS", "MNI", "Y", "MNI", "VSS"], (), 7.91),
    ("inv_n", ["VSS", "MNIN", "Y_N", "MNIN", "VSS"], (), 10.26),
    ("nor", ["VSS", "MNR1", "R", "MNR2", "VSS"], (), 13.37),
]
# the order in which the nets are routed
AND2DR_ORDER = ("A", "A_N", "B", "B_N", "Y", "Y_N", "X", "X_N", "R", "M", "LX", "LZ1", "VSS", "VDD")


def draw_and2dr(canvas, circuit):
    return draw_rows(canvas, circuit, AND2DR_P, AND2DR_N, AND2DR_ORDER, inputs=("A", "A_N", "B", "B_N"),
                     outputs=("Y", "Y_N"), gaps=AND2DR_GAPS)


def supply_span(kind, width):
    width = max(width, rows.MIN_CONTACTED)
    bottom, top = rows.extent(kind, width)
    full = rows.default_span(kind, width)
    if kind == "nmos":
        return (full[0], min(full[1], bottom + SUPPLY_REACH))
    return (max(full[0], top - SUPPLY_REACH), full[1])


def widths_around(items, widths, index):
    return max(widths[items[side]] for side in (index - 1, index + 1) if 0 <= side < len(items))


def draw_rows(canvas, circuit, p_chains, n_chains, order, inputs, outputs, attempts=10, gaps=None, extra=None,
              left=t.DEVICE_EDGE):
    """Place the chains, contact every gate, tie the supplies and route the rest.

    gaps gives the space after each P chain, where it should be wider than the Activ spacing to leave
    a channel for wires, and left the left edge of the first. extra(canvas) draws what a cell adds before
    routing, such as a bias pin."""
    widths = {device.name: device.finger_width for device in circuit.devices}
    gate_net = {device.name: device.gate for device in circuit.devices}
    chains = {}
    x = left
    for position, (name, items, bare) in enumerate(p_chains):
        spans = {index: supply_span("pmos", widths_around(items, widths, index))
                 for index, item in enumerate(items) if item == "VDD"}
        chains[name] = rows.draw_chain(canvas, "pmos", x, items, widths, spans=spans, bare=bare)
        x = round(chains[name].activ[2] + (gaps[position] if gaps and position < len(gaps) else GAP), 4)
    for name, items, bare, left in n_chains:
        spans = {index: supply_span("nmos", widths_around(items, widths, index))
                 for index, item in enumerate(items) if item == "VSS"}
        chains[name] = rows.draw_chain(canvas, "nmos", left, items, widths, spans=spans, bare=bare)
    for chain in chains.values():
        # neighbouring gates on one net, such as the fingers of a device, share a single gate contact
        runs = []
        for x, device in sorted((x, device) for device, xs in chain.gates.items() for x in xs):
            if runs and runs[-1][0] == gate_net[device]:
                runs[-1][1].append(x)
            else:
                runs.append((gate_net[device], [x]))
        for net, xs in runs:
            if len(xs) > 1:
                rows.poly_link(canvas, chain.kind, xs[0], xs[-1])
            rows.gate_pad(canvas, chain.kind, xs[0], net=net)
        supply = "VSS" if chain.kind == "nmos" else "VDD"
        for region in chain.regions:
            if region.net == supply and region.contacts:
                low, high = (0, region.contacts[0]) if supply == "VSS" else (region.contacts[1], t.HEIGHT)
                route.stub(canvas, region.x, low, high, net=supply)
    if extra:
        extra(canvas)
    tracks = t.inner_tracks(canvas.width)
    pins = {net: (tracks, *PIN_REACH, 2) for net in (*inputs, *outputs)}
    costly = [(layer, 0, low, canvas.width, high, PAD_ROW_COST) for layer in ("Metal1", "Metal2")
              for low, high in t.PAD_ROWS]
    costly.append(("Metal2", 0, 0, canvas.width, t.HEIGHT, METAL2_COST))
    band = t.METAL2_EDGE_BAND
    keepouts = [("Metal2", 0, 0, canvas.width, band), ("Metal2", 0, t.HEIGHT - band, canvas.width, t.HEIGHT)]
    router.route_all(canvas, canvas.width, t.HEIGHT, order, keepouts, costly, attempts=attempts, pins=pins,
                     directions=dict.fromkeys(outputs, "OUTPUT"), tracks=(t.tracks(canvas.width), METAL2_CLEAN_TRACK))
    return chains
