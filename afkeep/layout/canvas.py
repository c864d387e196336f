"""A klayout.db cell with drawing helpers in um on the manufacturing grid."""

import math

import klayout.db as db

from .. import template
from . import tech


def snap(value):
    return round(round(value / template.GRID) * template.GRID, 3)


def dbu(value):
    return int(round(snap(value) / tech.DBU))


class Canvas:
    def __init__(self, name):
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = tech.DBU
        self.cell = self.layout.create_cell(name)
        self.layers = {key: self.layout.layer(*number) for key, number in tech.LAYERS.items()}
        self.pins = {}
        self.metal = []  # (net, layer, left, bottom, right, top) of every Metal1 and Metal2 box, for the router

    def box(self, layer, x0, y0, x1, y1, net=None):
        left, right = sorted((dbu(x0), dbu(x1)))
        bottom, top = sorted((dbu(y0), dbu(y1)))
        if left == right or bottom == top:
            raise ValueError(f"{self.name}: empty {layer} box at ({x0}, {y0}, {x1}, {y1})")
        self.cell.shapes(self.layers[layer]).insert(db.Box(left, bottom, right, top))
        if layer in ("Metal1", "Metal2"):
            self.metal.append((net, layer, left * tech.DBU, bottom * tech.DBU, right * tech.DBU, top * tech.DBU))

    def contact_column(self, x, y0, y1):
        """Contacts centred on x between y0 and y1; returns the (bottom, top) that they cover."""
        cuts = spread(y0, y1)
        for y in cuts:
            self.box("Cont", x - tech.CONT / 2, y, x + tech.CONT / 2, y + tech.CONT)
        return (cuts[0], snap(cuts[-1] + tech.CONT))

    def poly_contact(self, x, y, net=None):
        """A gate contact centred on (x, y), with its GatPoly pad and a Metal1 pad that has end caps above and below."""
        half = tech.CONT / 2
        pad = half + tech.POLY_ENCLOSES_CONT
        self.box("GatPoly", x - pad, y - pad, x + pad, y + pad)
        self.box("Cont", x - half, y - half, x + half, y + half)
        self.box("Metal1", x - half, y - half - tech.METAL1_ENDCAP, x + half, y + half + tech.METAL1_ENDCAP, net=net)

    def wire(self, layer, points, width, net=None):
        """A Manhattan path of rectangles; each segment is extended by half the width at both ends."""
        half = width / 2
        for (xa, ya), (xb, yb) in zip(points, points[1:]):
            if xa != xb and ya != yb:
                raise ValueError(f"{self.name}: {layer} segment ({xa}, {ya}) to ({xb}, {yb}) is not Manhattan")
            self.box(layer, min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half, net=net)

    def pin(self, net, layer, x0, y0, x1, y1, use="SIGNAL", direction="INPUT"):
        self.box(layer, x0, y0, x1, y1, net=net)
        self.box(f"{layer}.pin", x0, y0, x1, y1)
        label = db.Text(net, db.Trans(db.Point(dbu((x0 + x1) / 2), dbu((y0 + y1) / 2))))
        self.cell.shapes(self.layers[f"{layer}.text"]).insert(label)
        self.pins.setdefault(net, {"use": use, "direction": direction, "shapes": []})["shapes"].append(
            (layer, snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1))))

    def region(self, layer):
        return db.Region(self.cell.shapes(self.layers[layer])).merged()

    def write(self, path):
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        options.gds2_write_timestamps = False
        self.layout.write(str(path), options)


def spread(start, end, size=tech.CONT, space=tech.CONT_SPACE):
    """Lower-left positions of as many cuts as fit between start and end, the outer two flush with the ends."""
    room = end - start
    if room < size - 1e-9:
        raise ValueError(f"no room for a cut between {start} and {end}")
    count = int(math.floor((room - size) / (size + space) + 1e-9)) + 1
    if count == 1:
        return [snap(start + (room - size) / 2)]
    step = (room - size) / (count - 1)
    step = math.floor(step / template.GRID + 1e-9) * template.GRID
    slack = math.floor((room - size - step * (count - 1)) / 2 / template.GRID + 1e-9) * template.GRID
    return [snap(start + slack + step * index) for index in range(count)]
