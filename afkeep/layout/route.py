"""Wires and vias between the terminals of a cell."""

from . import tech

M1 = tech.METAL1_WIDTH
M2 = tech.METAL2_WIDTH


def m1(canvas, *points, width=M1, net=None):
    canvas.wire("Metal1", list(points), width, net=net)


def m2(canvas, *points, width=M2, net=None):
    canvas.wire("Metal2", list(points), width, net=net)


def via(canvas, x, y, metal1="v", metal2="v", net=None):
    """A Via1 whose Metal1 and Metal2 pads have their end caps along y ("v") or x ("h")."""
    half = tech.VIA1 / 2
    canvas.box("Via1", x - half, y - half, x + half, y + half)
    side, cap = half + tech.METAL1_ENCLOSES_VIA1, half + tech.METAL1_ENDCAP_VIA1
    if metal1 == "v":
        canvas.box("Metal1", x - side, y - cap, x + side, y + cap, net=net)
    else:
        canvas.box("Metal1", x - cap, y - side, x + cap, y + side, net=net)
    side, cap = half + tech.METAL2_ENCLOSES_VIA1, half + tech.METAL2_ENDCAP_VIA1
    if metal2 == "v":
        canvas.box("Metal2", x - side, y - cap, x + side, y + cap, net=net)
    else:
        canvas.box("Metal2", x - cap, y - side, x + cap, y + side, net=net)


def stub(canvas, x, y0, y1, net=None):
    """A Metal1 column of contact width, as over a source or drain."""
    canvas.box("Metal1", x - tech.CONT / 2, y0, x + tech.CONT / 2, y1, net=net)
