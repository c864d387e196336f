"""Diffusion chains: transistors in a row that share their source and drain regions."""

import dataclasses

from .. import template as t
from . import tech

END_BARE = tech.ACTIV_EXTENSION
# wide enough for the gate pads of both neighbours to sit side by side
SHARED_BARE = 2 * (tech.CONT / 2 + tech.POLY_ENCLOSES_CONT) + tech.POLY_SPACE - tech.GATE_LENGTH
# a contacted region is at least this wide, so that its contacts keep clear of the
# gate contact rows; where it is wider than a neighbouring gate, its wide part stops
# short of that gate's end cap
MIN_CONTACTED = 0.37
STEP = tech.POLY_TO_ACTIV
GATE_SIDE = tech.CONT_TO_GATE
STEPPED_SIDE = STEP + tech.ACTIV_ENCLOSES_CONT


@dataclasses.dataclass
class Region:
    net: str
    x: float  # centre of the contact column, or of the region where bare
    contacts: tuple  # (bottom, top) of the contact column, or () where bare
    span: tuple  # (left, right) of the region's Activ


@dataclasses.dataclass
class Chain:
    kind: str
    activ: tuple
    regions: list
    gates: dict  # device name: [x centre of each finger]

    def at(self, net, nth=0):
        """x of the nth contacted region on net."""
        return self.region(net, nth).x

    def region(self, net, nth=0):
        found = [region for region in self.regions if region.net == net and region.contacts]
        if len(found) <= nth:
            raise KeyError(f"no contacted region {nth} of {net} in this {self.kind} chain")
        return found[nth]


def gate_pad_y(kind):
    span = t.NMOS_GATE_CONTACT if kind == "nmos" else t.PMOS_GATE_CONTACT
    return round(sum(span) / 2, 3)


def extent(kind, width):
    """(bottom, top) of a finger's Activ; NMOS is aligned to the top of its zone, PMOS to the bottom."""
    if kind == "nmos":
        bottom, top = round(t.NMOS_ZONE[1] - width, 4), t.NMOS_ZONE[1]
    else:
        bottom, top = t.PMOS_ZONE[0], round(t.PMOS_ZONE[0] + width, 4)
    if bottom < t.NMOS_ZONE[0] - 1e-9 or top > t.PMOS_ZONE[1] + 1e-9:
        raise ValueError(f"a {kind} finger of {width} um does not fit the template")
    return bottom, top


def default_span(kind, width):
    bottom, top = extent(kind, width)
    if kind == "nmos":
        return (bottom + tech.ACTIV_ENCLOSES_CONT, min(top - tech.ACTIV_ENCLOSES_CONT, t.NMOS_CONTACT_TOP))
    return (max(bottom + tech.ACTIV_ENCLOSES_CONT, t.PMOS_CONTACT_BOTTOM), top - tech.ACTIV_ENCLOSES_CONT)


def region_width(items, widths, index, bare=()):
    near = [widths[items[side]] for side in (index - 1, index + 1) if 0 <= side < len(items)]
    return max(near + ([] if index in bare else [MIN_CONTACTED]))


def region_lengths(items, widths, bare=()):
    """Length of each item along the chain."""
    lengths, last = [], len(items) - 1
    for index, item in enumerate(items):
        if index % 2:
            lengths.append(tech.GATE_LENGTH)
            continue
        if index in bare:
            lengths.append(END_BARE if index in (0, last) else SHARED_BARE)
            continue
        width = region_width(items, widths, index, bare)
        margins = []
        for side in (index - 1, index + 1):
            if not 0 <= side < len(items):
                margins.append(tech.ACTIV_ENCLOSES_CONT)
            elif widths[items[side]] < width - 1e-9:
                margins.append(STEPPED_SIDE)
            else:
                margins.append(GATE_SIDE)
        lengths.append(margins[0] + tech.CONT + margins[1])
    return [round(length, 4) for length in lengths]


def draw_chain(canvas, kind, left, items, widths, spans=None, bare=()):
    """Draw a chain from its left Activ edge.

    items alternate nets and gate device names, starting and ending with a net; widths
    gives each device's finger width. spans maps an item index to the (bottom, top) that
    its contact column may take; indexes in bare get no contacts. Gates get GatPoly but
    no pad; see gate_pad.
    """
    if len(items) < 3 or len(items) % 2 == 0:
        raise ValueError(f"{canvas.name}: a chain alternates nets and gates, starting and ending with a net: {items}")
    spans = spans or {}
    lengths = region_lengths(items, widths, bare)
    starts = [round(left + sum(lengths[:index]), 4) for index in range(len(items))]
    last = len(items) - 1
    regions, gates, boxes = [], {}, []
    half = tech.CONT / 2
    for index, item in enumerate(items):
        x0, x1 = starts[index], round(starts[index] + lengths[index], 4)
        if index % 2:
            bottom, top = extent(kind, widths[item])
            gates.setdefault(item, []).append(round(x0 + tech.GATE_LENGTH / 2, 4))
            canvas.box("GatPoly", x0, bottom - tech.POLY_ENDCAP, x1, top + tech.POLY_ENDCAP)
            boxes.append((x0, x1, bottom, top))
            continue
        width = region_width(items, widths, index, bare)
        inner0, inner1 = x0, x1
        for side, sign in ((index - 1, 1), (index + 1, -1)):
            if not 0 <= side < len(items):
                continue
            gate_width = widths[items[side]]
            if gate_width < width - 1e-9:
                # a narrow neck beside the narrower gate
                bottom, top = extent(kind, gate_width)
                if sign > 0:
                    boxes.append((x0, x0 + STEP + tech.ACTIV_ENCLOSES_CONT, bottom, top))
                    inner0 = x0 + STEP
                else:
                    boxes.append((x1 - STEP - tech.ACTIV_ENCLOSES_CONT, x1, bottom, top))
                    inner1 = x1 - STEP
        bottom, top = extent(kind, width)
        boxes.append((inner0, inner1, bottom, top))
        if index in bare:
            regions.append(Region(item, round((x0 + x1) / 2, 4), (), (x0, x1)))
            continue
        if index == 0:
            centre = x0 + tech.ACTIV_ENCLOSES_CONT + half
        else:
            left_margin = STEPPED_SIDE if inner0 > x0 else GATE_SIDE
            centre = x0 + left_margin + half
        span = canvas.contact_column(centre, *spans.get(index, default_span(kind, width)))
        canvas.box("Metal1", centre - half, span[0] - tech.METAL1_ENDCAP, centre + half, span[1] + tech.METAL1_ENDCAP,
                   net=item)
        regions.append(Region(item, round(centre, 4), tuple(span), (x0, x1)))
    for box in boxes:
        canvas.box("Activ", box[0], box[2], box[1], box[3])
    right = starts[-1] + lengths[-1]
    return Chain(kind, (left, min(box[2] for box in boxes), round(right, 4), max(box[3] for box in boxes)),
                 regions, gates)


def gate_pad(canvas, kind, gate_x, pad_x=None, net=None):
    """A gate contact in the pad row, joined to the gate by GatPoly; returns the pad centre."""
    pad_x = gate_x if pad_x is None else pad_x
    pad_x = round(pad_x, 4)
    y = gate_pad_y(kind)
    half_pad = tech.CONT / 2 + tech.POLY_ENCLOSES_CONT
    half_gate = tech.GATE_LENGTH / 2
    if kind == "nmos":
        canvas.box("GatPoly", gate_x - half_gate, t.NMOS_ZONE[1], gate_x + half_gate, y + half_pad)
    else:
        canvas.box("GatPoly", gate_x - half_gate, y - half_pad, gate_x + half_gate, t.PMOS_ZONE[0])
    if abs(pad_x - gate_x) > 1e-9:
        canvas.box("GatPoly", min(pad_x - half_pad, gate_x - half_gate), y - half_pad,
                   max(pad_x + half_pad, gate_x + half_gate), y + half_pad)
    canvas.poly_contact(pad_x, y, net)
    return (pad_x, y)


def poly_link(canvas, kind, x0, x1):
    """GatPoly along the pad row between two gate columns, to join fingers that share a gate."""
    y = gate_pad_y(kind)
    half_pad = tech.CONT / 2 + tech.POLY_ENCLOSES_CONT
    canvas.box("GatPoly", x0 - tech.GATE_LENGTH / 2, y - half_pad, x1 + tech.GATE_LENGTH / 2, y + half_pad)
    half_gate = tech.GATE_LENGTH / 2
    for x in (x0, x1):
        if kind == "nmos":
            canvas.box("GatPoly", x - half_gate, t.NMOS_ZONE[1], x + half_gate, y + half_pad)
        else:
            canvas.box("GatPoly", x - half_gate, y - half_pad, x + half_gate, t.PMOS_ZONE[0])
