"""The pulse generator that launches a wave."""

from .. import template as t
from ..layout import route, router, rows, tech
from . import domino

PULSE_SITES = 15

PULSE_1 = """
ports A VPW Y VDD VSS

# NAND of A and the feedback node F, and the output inverter
MNA   N   A    NM   nmos w=0.6
MNF   NM  F    VSS  nmos w=0.6
MPA   N   A    VDD  pmos w=0.4
MPF   N   F    VDD  pmos w=0.15
MNY   Y   N    VSS  nmos w=0.74
MPY   Y   N    VDD  pmos w=1.6

# F is reset while A is low and falls through the bias device once Y is high; the
# keeper holds it low until A falls
MPR   F   A    VDD  pmos w=0.5
MND   F   Y    P    nmos w=0.15
MNW   P   VPW  VSS  nmos w=2.2 nf=2
MNK   F   N    K    nmos w=0.15
MNKA  K   A    VSS  nmos w=0.15
"""

# P row from the left, and N row with the left edge of each chain
PULSE_P = [
    ("nand", ["Y", "MPY", "VDD", "MPF", "N", "MPA", "VDD", "MPR", "F"], ()),
]
PULSE_N = [
    ("nand_n", ["Y", "MNY", "VSS", "MNF", "NM", "MNA", "N"], (4,), 0.53),
    ("feedback", ["VSS", "MNKA", "K", "MNK", "F", "MND", "P", "MNW", "VSS", "MNW", "P"], (2,), 2.93),
]
PULSE_ORDER = ("A", "Y", "N", "F", "P", "VSS", "VDD")
# VPW lands on the Metal2 of this inner track, over the pad of the bias device
PULSE_BIAS_TRACK = 9


def draw_pulse(canvas, circuit):
    return draw_biased(canvas, circuit, PULSE_P, PULSE_N, PULSE_ORDER, "VPW", PULSE_BIAS_TRACK, inputs=("A",),
                       outputs=("Y",))


def draw_biased(canvas, circuit, p_chains, n_chains, order, bias, track, inputs, outputs, attempts=10):
    """Chains, gate pads and supplies as in domino.draw_rows, with the bias on a Metal2 pin of its own.

    The N chain that holds the bias gate is moved so that the gate lies on the given inner track."""
    widths = {device.name: device.finger_width for device in circuit.devices}
    gate_net = {device.name: device.gate for device in circuit.devices}
    track_x = t.inner_tracks(canvas.width)[track]
    chains = {}
    x = t.DEVICE_EDGE
    for name, items, bare in p_chains:
        spans = {index: domino.supply_span("pmos", domino.widths_around(items, widths, index))
                 for index, item in enumerate(items) if item == "VDD"}
        chains[name] = rows.draw_chain(canvas, "pmos", x, items, widths, spans=spans, bare=bare)
        x = round(chains[name].activ[2] + domino.GAP, 4)
    for name, items, bare, left in n_chains:
        gates = [index for index, item in enumerate(items) if index % 2 and gate_net[item] == bias]
        if gates:
            lengths = rows.region_lengths(items, widths, bare)
            centre = sum(lengths[:gates[0]]) + tech.GATE_LENGTH / 2
            left = round(track_x - centre, 4)
        spans = {index: domino.supply_span("nmos", domino.widths_around(items, widths, index))
                 for index, item in enumerate(items) if item == "VSS"}
        chains[name] = rows.draw_chain(canvas, "nmos", left, items, widths, spans=spans, bare=bare)

    # gate pads, one for each run of neighbouring gates on a net
    for chain in chains.values():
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

    # the bias pin runs up its track from a via just above the gate pad, clear of the contacts below
    pad_y = rows.gate_pad_y("nmos")
    via_y = round(t.PIN_BAND[0] + tech.VIA1 / 2 + tech.METAL1_ENDCAP_VIA1, 3)
    route.m1(canvas, (track_x, pad_y), (track_x, via_y), net=bias)
    route.via(canvas, track_x, via_y, net=bias)
    half = tech.METAL2_WIDTH / 2
    bottom = round(via_y - tech.VIA1 / 2 - tech.METAL2_ENDCAP_VIA1, 3)
    canvas.pin(bias, "Metal2", track_x - half, bottom, track_x + half, t.PIN_BAND[1], use="POWER",
               direction="INOUT")

    tracks = t.inner_tracks(canvas.width)
    pins = {net: (tracks, *domino.PIN_REACH, 2) for net in (*inputs, *outputs)}
    costly = [(layer, 0, low, canvas.width, high, domino.PAD_ROW_COST) for layer in ("Metal1", "Metal2")
              for low, high in t.PAD_ROWS]
    costly.append(("Metal2", 0, 0, canvas.width, t.HEIGHT, domino.METAL2_COST))
    band = t.METAL2_EDGE_BAND
    keepouts = [("Metal2", 0, 0, canvas.width, band), ("Metal2", 0, t.HEIGHT - band, canvas.width, t.HEIGHT)]
    router.route_all(canvas, canvas.width, t.HEIGHT, order, keepouts, costly, attempts=attempts, pins=pins,
                     directions=dict.fromkeys(outputs, "OUTPUT"),
                     tracks=(t.tracks(canvas.width), domino.METAL2_CLEAN_TRACK))
    return chains
