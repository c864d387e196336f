"""Static CMOS cells on the Afkeep template."""

from ..layout import rows
from ..layout import tech
from .. import template as t

INV_1 = """
ports A Y VDD VSS
MN Y A VSS nmos w=0.74
MP Y A VDD pmos w=1.12
"""


def draw_inv(canvas, circuit):
    widths = {device.name: device.finger_width for device in circuit.devices}
    left = 1.02
    nmos = rows.draw_chain(canvas, "nmos", left, ["VSS", "MN", "Y"], widths)
    # the source contact sits high so that a branch of Y can pass below it
    pmos = rows.draw_chain(canvas, "pmos", left, ["VDD", "MP", "Y"], widths,
                           spans={0: (3.84, t.PMOS_ZONE[0] + widths["MP"] - tech.ACTIV_ENCLOSES_CONT)})
    source, gate, drain = nmos.at("VSS"), nmos.gates["MN"][0], nmos.at("Y")
    pad_x = 1.20
    rows.gate_pad(canvas, "nmos", gate, pad_x, net="A")
    rows.gate_pad(canvas, "pmos", pmos.gates["MP"][0], pad_x, net="A")

    half = tech.METAL1_WIDTH / 2
    canvas.box("Metal1", source - half, 0, source + half, nmos.regions[0].contacts[0], net="VSS")
    canvas.box("Metal1", source - half, pmos.regions[0].contacts[1], source + half, t.HEIGHT, net="VDD")

    # A reaches tracks 0.72 and 1.20 in the middle of the cell
    via = 0.105
    a_y = 2.31
    canvas.pin("A", "Metal1", pad_x - half, rows.gate_pad_y("nmos"), pad_x + half, rows.gate_pad_y("pmos"))
    canvas.pin("A", "Metal1", 0.72 - 0.145, a_y - via, pad_x + via, a_y + via)

    # Y runs up the drain column and reaches track 1.20 below the PMOS source contact
    y_branch = 3.50
    low = nmos.regions[-1].contacts[0] - tech.METAL1_ENDCAP
    high = pmos.regions[-1].contacts[1] + tech.METAL1_ENDCAP
    canvas.pin("Y", "Metal1", drain - half, low, drain + half, high, direction="OUTPUT")
    canvas.pin("Y", "Metal1", pad_x - 0.145, y_branch - via, drain + half, y_branch + via, direction="OUTPUT")
    # the drain column lies on track 1.68 and is widened there for a via
    canvas.pin("Y", "Metal1", drain - via, 2.0, drain + via, 2.8, direction="OUTPUT")
