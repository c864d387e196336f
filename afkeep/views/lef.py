"""LEF abstracts, written from the built layout and the template."""

import klayout.db as db

from .. import template as t
from ..layout import tech

METALS = ("Metal1", "Metal2")
# layers joined by a cut layer, as (lower, cut, upper)
WIRING = (("Metal1", "Via1", "Metal2"),)
DEVICES = (("GatPoly", "Cont", "Metal1"), ("diffusion", "Cont", "Metal1"))
USES = ("SIGNAL", "ANALOG", "POWER", "GROUND", "CLOCK")
DIRECTIONS = ("INPUT", "OUTPUT", "INOUT")


def number(value):
    return f"{value:.3f}".rstrip("0").rstrip(".")


def area(value):
    """An area in square database units as um2, rounded half up to 4 decimals."""
    units = (value + 50) // 100
    return f"{units // 10000}.{units % 10000:04d}".rstrip("0").rstrip(".")


def site():
    return (f"SITE {t.SITE_NAME}\n  CLASS CORE ;\n  SYMMETRY X Y ;\n"
            f"  SIZE {number(t.SITE_WIDTH)} BY {number(t.HEIGHT)} ;\nEND {t.SITE_NAME}\n")


def maximal(polygon):
    """Every rectangle inside a Manhattan polygon that cannot grow on any side."""
    slices = [piece.bbox() for piece in
              db.Region(polygon).decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each()]
    xs = sorted({x for box in slices for x in (box.left, box.right)})
    ys = sorted({y for box in slices for y in (box.bottom, box.top)})
    column = {x: index for index, x in enumerate(xs)}
    row = {y: index for index, y in enumerate(ys)}
    inside = [[False] * (len(xs) - 1) for _ in range(len(ys) - 1)]
    for box in slices:
        for i in range(row[box.bottom], row[box.top]):
            for j in range(column[box.left], column[box.right]):
                inside[i][j] = True

    # rows low..high in turn; each run of columns filled on all of them is as wide as it can be
    found = []
    for low in range(len(inside)):
        filled = list(inside[low])
        for high in range(low, len(inside)):
            filled = [a and b for a, b in zip(filled, inside[high])]
            if not any(filled):
                break
            j = 0
            while j < len(filled):
                if not filled[j]:
                    j += 1
                    continue
                start = j
                while j < len(filled) and filled[j]:
                    j += 1
                below = low > 0 and all(inside[low - 1][start:j])
                above = high + 1 < len(inside) and all(inside[high + 1][start:j])
                if not below and not above:
                    found.append(db.Box(xs[start], ys[low], xs[j], ys[high + 1]))
    return sorted(found, key=lambda box: (box.bottom, box.left, box.top, box.right))


def cover(polygon, where):
    """A few maximal rectangles whose union is the polygon, each next one adding the most."""
    if not polygon.is_rectilinear():
        raise ValueError(f"{where}: {polygon} is not Manhattan")
    if polygon.is_box():
        return [polygon.bbox()]
    shape = db.Region(polygon)
    candidates = maximal(polygon)
    chosen, uncovered = [], shape.dup()
    while not uncovered.is_empty():
        best = max(candidates, key=lambda box: ((uncovered & db.Region(box)).area(), box.area()))
        if (uncovered & db.Region(best)).is_empty():
            raise ValueError(f"{where}: no rectangle covers what is left of {polygon}")
        chosen.append(best)
        uncovered -= db.Region(best)

    # greedy picks can be made redundant by later ones
    for box in reversed(list(chosen)):
        others = [other for other in chosen if other != box]
        if (shape - db.Region(others)).is_empty():
            chosen = others
    if not (shape ^ db.Region(chosen)).is_empty():
        raise ValueError(f"{where}: the rectangles of {polygon} do not add up to it")
    return chosen


def rectangles(region, where):
    boxes = [box for polygon in region.each() for box in cover(polygon, where)]
    return sorted(boxes, key=lambda box: (box.bottom, box.left, box.top, box.right))


def rect(box):
    corners = (box.left, box.bottom, box.right, box.top)
    return "RECT " + " ".join(number(value * tech.DBU) for value in corners) + " ;"


def layers(canvas):
    found = {name: canvas.region(name) for name in ("Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2")}
    found["diffusion"] = (found["Activ"] - found["GatPoly"]).merged()
    return found


def reach(shapes, seeds, links):
    """The shapes joined to the seeds through the cuts of the links, until nothing more is added."""
    net = {name: db.Region() for link in links for name in (link[0], link[2])}
    net.update(seeds)
    total = -1
    while total != sum(region.area() for region in net.values()):
        total = sum(region.area() for region in net.values())
        for lower, cut, upper in links:
            cuts = shapes[cut].overlapping(net[lower]) + shapes[cut].overlapping(net[upper])
            for side in (lower, upper):
                net[side] = (net[side] + shapes[side].overlapping(cuts)).merged()
    return net


def pin_metal(canvas, shapes, net):
    """The Metal1 and Metal2 that the layout joins to the pin's marked shapes."""
    marks = {metal: db.Region([db.Box(*(round(value / tech.DBU) for value in shape[1:]))
                               for shape in canvas.pins[net]["shapes"] if shape[0] == metal]) for metal in METALS}
    if all(region.is_empty() for region in marks.values()):
        raise ValueError(f"{canvas.name}: pin {net} has no marked shape on {' or '.join(METALS)}")
    for metal in METALS:
        if not (marks[metal] - shapes[metal]).is_empty():
            raise ValueError(f"{canvas.name}: pin {net} is marked where there is no {metal}")
    seeds = {metal: shapes[metal].interacting(marks[metal]) for metal in METALS}
    return reach(shapes, seeds, WIRING)


def antenna(canvas, shapes, net, metal, direction):
    """ANTENNA lines of a signal pin: the gate area and the diffusion area joined to its metal."""
    joined = reach(shapes, metal, WIRING + DEVICES)
    gate = (joined["GatPoly"] & shapes["Activ"]).area()
    diffusion = joined["diffusion"].area()
    # an output's own drain protects any gate that it drives, so it gets no gate area
    if direction == "OUTPUT":
        gate = 0
    if gate == 0 and diffusion == 0:
        found = "diffusion" if direction == "OUTPUT" else "gate or diffusion"
        raise ValueError(f"{canvas.name}: {direction.lower()} pin {net} reaches no {found}")
    lines = []
    if diffusion:
        lines.append(f"    ANTENNADIFFAREA {area(diffusion)} LAYER Metal1 ;")
    if gate:
        lines += ["    ANTENNAMODEL OXIDE1 ;", f"      ANTENNAGATEAREA {area(gate)} LAYER Metal1 ;"]
    return lines


def abuts(metal, width):
    """Whether the pin's Metal1 runs from side to side of the cell, as a rail that the neighbours share."""
    edge = round(width / tech.DBU)
    return any(piece.bbox().left <= 0 and piece.bbox().right >= edge for piece in metal["Metal1"].each())


def macro(canvas, cell_class, ports, attributes=None):
    """One MACRO: each pin is the metal joined to its pin shapes, all other metal is OBS. attributes maps a pin
    to the LEF use and direction that replace the layout's marks."""
    attributes = attributes or {}
    for net, given in attributes.items():
        if net not in ports:
            raise ValueError(f"{canvas.name}: attributes are given for {net}, which is no port")
        if set(given) - {"use", "direction"} or given.get("use", "SIGNAL") not in USES \
                or given.get("direction", "INPUT") not in DIRECTIONS:
            raise ValueError(f"{canvas.name}: pin {net} has the unknown LEF attributes {given}")
    shapes = layers(canvas)
    width = canvas.width
    lines = [f"MACRO {canvas.name}", f"  CLASS {cell_class} ;", "  ORIGIN 0 0 ;", f"  FOREIGN {canvas.name} 0 0 ;",
             f"  SIZE {number(width)} BY {number(t.HEIGHT)} ;", "  SYMMETRY X Y ;", f"  SITE {t.SITE_NAME} ;"]
    left = {metal: shapes[metal].dup() for metal in METALS}
    # the cell's own Via1 cuts are given too, so that the router keeps its vias at cut spacing from them
    cuts_left = shapes["Via1"].dup()
    owners = {}
    for net in ports:
        if net not in canvas.pins:
            raise ValueError(f"{canvas.name}: port {net} has no pin shape")
        pin = canvas.pins[net]
        metal = pin_metal(canvas, shapes, net)
        for other, taken in owners.items():
            if any(not (metal[layer] & taken[layer]).is_empty() for layer in METALS):
                raise ValueError(f"{canvas.name}: pins {other} and {net} share metal")
        owners[net] = metal

        pin = {**pin, **attributes.get(net, {})}
        lines += [f"  PIN {net}", f"    DIRECTION {pin['direction']} ;", f"    USE {pin['use']} ;"]
        if pin["use"] not in ("POWER", "GROUND"):
            lines += antenna(canvas, shapes, net, metal, pin["direction"])
        elif abuts(metal, width):
            lines.append("    SHAPE ABUTMENT ;")
        lines.append("    PORT")
        cuts = shapes["Via1"].interacting(metal["Metal1"]).interacting(metal["Metal2"])
        cuts_left -= cuts
        for layer, region in (("Metal1", metal["Metal1"]), ("Via1", cuts), ("Metal2", metal["Metal2"])):
            if region.is_empty():
                continue
            if layer in left:
                left[layer] -= region
            lines.append(f"      LAYER {layer} ;")
            lines += [f"        {rect(box)}" for box in rectangles(region, f"{canvas.name} {layer}")]
        lines += ["    END", f"  END {net}"]

    left["Via1"] = cuts_left
    obstruction = [(layer, rectangles(left[layer], f"{canvas.name} {layer}")) for layer in ("Metal1", "Via1", "Metal2")
                   if not left[layer].is_empty()]
    if obstruction:
        lines.append("  OBS")
        for layer, boxes in obstruction:
            lines.append(f"    LAYER {layer} ;")
            lines += [f"      {rect(box)}" for box in boxes]
        lines.append("  END")
    lines.append(f"END {canvas.name}")
    return "\n".join(lines) + "\n"


def library(macros):
    head = ("# generated by afkeep.views.lef from the built layouts and afkeep.template\n"
            "VERSION 5.7 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n\n"
            "UNITS\n  DATABASE MICRONS 1000 ;\nEND UNITS\n\n")
    return head + site() + "\n" + "\n".join(macros) + "\nEND LIBRARY\n"
