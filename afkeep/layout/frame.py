"""Rails, guard rings, wells and implants that every Afkeep cell carries."""

from .. import template as t
from . import tech


def draw_frame(canvas, width, pmos=True, bars=True):
    """Draw the template around a cell of the given width.

    pmos says that the cell has devices, which get an NMOS region clear of pSD and a
    PMOS region under it. A one-site fill has no room for two bars, so it
    leaves its rings to be closed by its neighbours.
    """
    height = t.HEIGHT
    rail = t.RAIL_WIDTH / 2
    strip = t.EDGE_STRIP_WIDTH / 2
    bar = t.BAR_WIDTH
    sites = width / t.SITE_WIDTH
    if abs(sites - round(sites)) > 1e-6 or round(sites) < 1:
        raise ValueError(f"{canvas.name}: width {width} um is not a whole number of {t.SITE_WIDTH} um sites")

    canvas.box("prBoundary", 0, 0, width, height)

    # rails
    canvas.pin("VSS", "Metal1", 0, -rail, width, rail, use="GROUND", direction="INOUT")
    canvas.pin("VDD", "Metal1", 0, height - rail, width, height + rail, use="POWER", direction="INOUT")

    # edge strips under the rails
    canvas.box("Activ", 0, -strip, width, strip)
    canvas.box("Activ", 0, height - strip, width, height + strip)
    for site in range(round(sites)):
        centre = (site + 0.5) * t.SITE_WIDTH
        for y in (0, height):
            canvas.box("Cont", centre - tech.CONT / 2, y - tech.CONT / 2, centre + tech.CONT / 2, y + tech.CONT / 2)

    # middle strips beside the NWell edge
    canvas.box("Activ", 0, t.P_MIDDLE_STRIP[0], width, t.P_MIDDLE_STRIP[1])
    canvas.box("Activ", 0, t.N_MIDDLE_STRIP[0], width, t.N_MIDDLE_STRIP[1])

    # edge bars, each tied to its rail along its whole length
    cont_centre = sum(t.BAR_CONTACT_X) / 2
    first_cut = tech.CONT / 2 + tech.CONT_SPACE
    p_top = t.P_MIDDLE_STRIP[1] - tech.ACTIV_ENCLOSES_CONT
    n_bottom = t.N_MIDDLE_STRIP[0] + tech.ACTIV_ENCLOSES_CONT
    for left, sign in ((0, 1), (width, -1)) if bars else ():
        outer, inner = left, left + sign * bar
        canvas.box("Activ", outer, -strip, inner, t.P_MIDDLE_STRIP[1])
        canvas.box("Activ", outer, t.N_MIDDLE_STRIP[0], inner, height + strip)
        x = left + sign * cont_centre
        canvas.contact_column(x, first_cut, p_top)
        canvas.contact_column(x, n_bottom, height - first_cut)
        metal = left + sign * t.BAR_METAL_WIDTH
        canvas.box("Metal1", outer, 0, metal, p_top + tech.METAL1_ENDCAP, net="VSS")
        canvas.box("Metal1", outer, n_bottom - tech.METAL1_ENDCAP, metal, height, net="VDD")

    # implants: pSD over the p+ ring, and over the PMOS region
    side = t.PSD_BAR_SIDE
    canvas.box("pSD", -side, t.PSD_EDGE_STRIP[0], width + side, t.PSD_EDGE_STRIP[1])
    canvas.box("pSD", -side, t.PSD_MIDDLE_STRIP[0], width + side, t.PSD_MIDDLE_STRIP[1])
    if not pmos:
        # no NMOS region to keep clear, so the p+ ring's implant is one piece
        canvas.box("pSD", -side, t.PSD_EDGE_STRIP[0], width + side, t.PSD_MIDDLE_STRIP[1])
    elif bars:
        canvas.box("pSD", -side, t.PSD_EDGE_STRIP[0], bar + side, t.PSD_MIDDLE_STRIP[1])
        canvas.box("pSD", width - bar - side, t.PSD_EDGE_STRIP[0], width + side, t.PSD_MIDDLE_STRIP[1])
    if pmos:
        canvas.box("pSD", bar + side, t.PSD_PMOS[0], width - bar - side, t.PSD_PMOS[1])

    canvas.box("NWell", -t.NWELL_SIDE, t.NWELL_EDGE, width + t.NWELL_SIDE, t.NWELL_TOP)
