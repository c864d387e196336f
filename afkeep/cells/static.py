"""Static CMOS cells on the Afkeep template."""

from ..layout import rows
from ..layout import tech
from .. import template as t

INV_1 = """
ports A Y VDD VSS
MN Y A VSS nmos w=0.74
MP Y A VDD pmos w=1.12
"""

VIA_SIDE = tech.VIA1 / 2 + tech.METAL1_ENCLOSES_VIA1
VIA_END = tech.VIA1 / 2 + tech.METAL1_ENDCAP_VIA1


def draw_inv(canvas, circuit):
    widths = {device.name: device.finger_width for device in circuit.devices}
    first, second, third = t.inner_tracks(canvas.width)[:3]
    half = tech.METAL1_WIDTH / 2

    # the drain column lies on the third inner track and the gate pads on the second
    lengths = rows.region_lengths(["VSS", "MN", "Y"], widths)
    left = round(third - lengths[0] - lengths[1] - tech.CONT_TO_GATE - tech.CONT / 2, 3)
    pad_x = second

    # Y branches towards the second track just above the PMOS gate pad, so the PMOS
    # source contact starts above that branch
    y_branch = round(t.PMOS_GATE_CONTACT[1] + tech.METAL1_ENDCAP + tech.METAL1_SPACE + VIA_SIDE, 3)
    source_bottom = round(y_branch + VIA_SIDE + tech.METAL1_SPACE + tech.METAL1_ENDCAP, 3)
    source_top = t.PMOS_ZONE[0] + widths["MP"] - tech.ACTIV_ENCLOSES_CONT

    nmos = rows.draw_chain(canvas, "nmos", left, ["VSS", "MN", "Y"], widths)
    pmos = rows.draw_chain(canvas, "pmos", left, ["VDD", "MP", "Y"], widths, spans={0: (source_bottom, source_top)})
    source, gate, drain = nmos.at("VSS"), nmos.gates["MN"][0], nmos.at("Y")
    rows.gate_pad(canvas, "nmos", gate, pad_x, net="A")
    rows.gate_pad(canvas, "pmos", pmos.gates["MP"][0], pad_x, net="A")

    # supplies
    canvas.box("Metal1", source - half, 0, source + half, nmos.regions[0].contacts[0], net="VSS")
    canvas.box("Metal1", source - half, pmos.regions[0].contacts[1], source + half, t.HEIGHT, net="VDD")

    # A joins the two gate pads and reaches the first and second tracks in the pin band
    a_y = round(sum(t.PIN_BAND) / 2, 3)
    canvas.pin("A", "Metal1", pad_x - half, rows.gate_pad_y("nmos"), pad_x + half, rows.gate_pad_y("pmos"))
    canvas.pin("A", "Metal1", first - VIA_END, a_y - VIA_SIDE, pad_x + VIA_END, a_y + VIA_SIDE)

    # Y runs up the drain column, widened for a via over the pin band, and reaches the second track
    low = nmos.regions[-1].contacts[0] - tech.METAL1_ENDCAP
    high = pmos.regions[-1].contacts[1] + tech.METAL1_ENDCAP
    canvas.pin("Y", "Metal1", drain - half, low, drain + half, high, direction="OUTPUT")
    canvas.pin("Y", "Metal1", pad_x - VIA_END, y_branch - VIA_SIDE, drain + half, y_branch + VIA_SIDE,
               direction="OUTPUT")
    canvas.pin("Y", "Metal1", drain - VIA_SIDE, t.PIN_BAND[0], drain + VIA_SIDE, t.PIN_BAND[1], direction="OUTPUT")
