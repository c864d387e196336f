"""The pulse generator that launches a wave."""

from .. import template as t
from ..layout import route, rows, tech
from . import domino

PULSE_SITES = 18

# narrowest high time of A that the cell is specified for (Liberty min_pulse_width of A), in seconds
MIN_A_WIDTH = 230e-12

# width of the pulse in the Verilog model, in seconds: the width of Y at VDD/2 with VPW at VDD at tt, driving A and
# B of an afkeep_and2dr_1 (runs/pulse_widths.md, section "Width over VPW after the VPW arm", layout of commit 13ea3a1)
VERILOG_WIDTH = 213.5e-12

PULSE_1 = """
ports A VPW Y VDD VSS

# NAND of A and the feedback node F, and the output inverter
MNA   N   A    NM   nmos w=0.8
MNF   NM  F    VSS  nmos w=1.1
MPA   N   A    VDD  pmos w=1.4
MPF   N   F    VDD  pmos w=0.38
MNY   Y   N    VSS  nmos w=1.5 nf=2
MPY   Y   N    VDD  pmos w=2.4 nf=2

# F is reset while A is low and falls through the bias device once Y is high; the
# keeper holds it low until A falls. The bias device sits next to F so that at VPW = 0 V
# it cuts F off from P, which would otherwise take part of its charge on each rise of Y.
MPR   F   A    VDD  pmos w=1.5
MNW   F   VPW  P    nmos w=5.5 nf=5
MND   P   Y    VSS  nmos w=2.0 nf=2
MNK   F   N    K    nmos w=0.15
MNKA  K   A    VSS  nmos w=0.15
"""

# P row from the left, and N row with the left edge of each chain
PULSE_P = [
    ("nand", ["VDD", "MPY", "Y", "MPY", "VDD", "MPF", "N", "MPA", "VDD", "MPR", "F"], ()),
]
PULSE_N = [
    ("nand_n", ["VSS", "MNY", "Y", "MNY", "VSS", "MNF", "NM", "MNA", "N"], (6,), 0.53),
    ("feedback", ["VSS", "MNKA", "K", "MNK", "F", "MNW", "P", "MNW", "F", "MNW", "P", "MNW", "F", "MNW", "P", "MND",
                  "VSS", "MND", "P"], (2,), 3.105),
]
PULSE_ORDER = ("A", "Y", "N", "F", "P", "VSS", "VDD")
# VPW lands on the Metal2 of this inner track, over the pad of the bias device
PULSE_BIAS_TRACK = 8
# height of the Metal1 arm of VPW to the next track: the P node's Metal1 ends at 2.12 um, 0.06 um to the
# side of the arm's end, so the arm's lower edge keeps the 0.18 um Metal1 space from its corner
BIAS_ARM_Y = 2.45


def draw_pulse(canvas, circuit):
    """The rows of domino.draw_rows, with the N chain that holds the bias gate moved so that the gate lies on
    its inner track, and the bias on a Metal2 pin of its own."""
    widths = {device.name: device.finger_width for device in circuit.devices}
    gate_net = {device.name: device.gate for device in circuit.devices}
    track_x = t.inner_tracks(canvas.width)[PULSE_BIAS_TRACK]
    n_chains = []
    for name, items, bare, left in PULSE_N:
        gates = [index for index, item in enumerate(items) if index % 2 and gate_net[item] == "VPW"]
        if gates:
            lengths = rows.region_lengths(items, widths, bare)
            centre = sum(lengths[:gates[0]]) + tech.GATE_LENGTH / 2
            left = round(track_x - centre, 4)
        n_chains.append((name, items, bare, left))
    return domino.draw_rows(canvas, circuit, PULSE_P, n_chains, PULSE_ORDER, inputs=("A",), outputs=("Y",),
                            extra=lambda drawn: bias_pin(drawn, "VPW", track_x))


def bias_pin(canvas, bias, track_x):
    """The bias pin runs up its track from a via just above the gate pad, clear of the contacts below. A Metal1
    arm reaches the next inner track to the right, high enough to keep its spacing from the P node's Metal1 below
    it, so that a router has a second track on which to land a Via1 (the template's pin rule)."""
    pad_y = rows.gate_pad_y("nmos")
    via_y = round(t.PIN_BAND[0] + tech.VIA1 / 2 + tech.METAL1_ENDCAP_VIA1, 3)
    route.m1(canvas, (track_x, pad_y), (track_x, via_y), net=bias)
    route.via(canvas, track_x, via_y, net=bias)
    next_x = t.inner_tracks(canvas.width)[PULSE_BIAS_TRACK + 1]
    pad = tech.VIA1 + 2 * tech.METAL1_ENDCAP_VIA1
    arm = tech.VIA1 + 2 * tech.METAL1_ENCLOSES_VIA1
    route.m1(canvas, (track_x, via_y), (track_x, BIAS_ARM_Y), (next_x + pad / 2 - arm / 2, BIAS_ARM_Y),
             width=arm, net=bias)
    half = tech.METAL2_WIDTH / 2
    bottom = round(via_y - tech.VIA1 / 2 - tech.METAL2_ENDCAP_VIA1, 3)
    canvas.pin(bias, "Metal2", track_x - half, bottom, track_x + half, t.PIN_BAND[1], use="POWER",
               direction="INOUT")
