"""Tap and fill cells: rails, rings and implants with no devices."""

from .. import template as t
from ..layout import tech

EMPTY = """
ports VDD VSS
"""


def draw_tap(canvas, circuit):
    """Solid ties between the bars, with a third column of contacts in the middle."""
    width = canvas.width
    middle = width / 2
    half = tech.CONT / 2
    canvas.box("Activ", 0, 0, width, t.P_MIDDLE_STRIP[1])
    canvas.box("Activ", 0, t.N_MIDDLE_STRIP[0], width, t.HEIGHT)
    p_top = t.P_MIDDLE_STRIP[1] - tech.ACTIV_ENCLOSES_CONT
    n_bottom = t.N_MIDDLE_STRIP[0] + tech.ACTIV_ENCLOSES_CONT
    first = half + tech.CONT_SPACE
    canvas.contact_column(middle, first, p_top)
    canvas.contact_column(middle, n_bottom, t.HEIGHT - first)
    canvas.box("Metal1", middle - half, 0, middle + half, p_top + tech.METAL1_ENDCAP, net="VSS")
    canvas.box("Metal1", middle - half, n_bottom - tech.METAL1_ENDCAP, middle + half, t.HEIGHT, net="VDD")


def draw_fill(canvas, circuit):
    """A fill cell is its frame alone."""
