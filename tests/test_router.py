import klayout.db as db
import pytest

from afkeep import build
from afkeep.cells import domino
from afkeep.layout import router
from afkeep.layout.canvas import Canvas


def canvas_with(*boxes, width=4.0, height=3.0):
    canvas = Canvas("routing_case")
    canvas.width = width
    for net, layer, box in boxes:
        canvas.box(layer, *box, net=net)
    return canvas


def region(canvas, net, layer):
    found = db.Region()
    for owner, box_layer, left, bottom, right, top in canvas.metal:
        if owner == net and box_layer == layer:
            found.insert(db.Box(round(left * 1000), round(bottom * 1000), round(right * 1000), round(top * 1000)))
    return found.merged()


def pieces(canvas, net):
    """Connected pieces of a net over Metal1, Via1 and Metal2."""
    cuts = db.Region(canvas.cell.shapes(canvas.layers["Via1"]))
    polygons = [(layer, polygon) for layer in ("Metal1", "Metal2") for polygon in region(canvas, net, layer).each()]
    group = list(range(len(polygons)))

    def find(index):
        while group[index] != index:
            index = group[index]
        return index

    for a, (layer_a, polygon_a) in enumerate(polygons):
        for b, (layer_b, polygon_b) in enumerate(polygons):
            if layer_a == "Metal1" and layer_b == "Metal2":
                shared = cuts.interacting(db.Region(polygon_a)).interacting(db.Region(polygon_b))
                if not shared.is_empty():
                    group[find(a)] = find(b)
    return len({find(index) for index in range(len(polygons))})


def test_two_pads_are_joined_around_a_wall():
    canvas = canvas_with(("N", "Metal1", (0.5, 1.0, 0.66, 1.3)), ("N", "Metal1", (3.3, 1.0, 3.46, 1.3)),
                         ("O", "Metal1", (1.8, 0.0, 1.96, 2.2)))
    router.route_all(canvas, 4.0, 3.0, ["N"], attempts=1)
    metal1, metal2 = region(canvas, "N", "Metal1"), region(canvas, "N", "Metal2")
    wall = region(canvas, "O", "Metal1")
    assert pieces(canvas, "N") == 1
    assert metal1.separation_check(wall, 180).is_empty()
    assert metal2.space_check(210).is_empty()


def test_enclosed_terminal_fails_with_its_net():
    ring = [(1.0, 1.0, 3.0, 1.2), (1.0, 2.8, 3.0, 3.0), (1.0, 1.0, 1.2, 3.0), (2.8, 1.0, 3.0, 3.0)]
    boxes = [("N", "Metal1", (0.2, 0.2, 0.36, 0.5)), ("N", "Metal1", (1.92, 1.92, 2.08, 2.08))]
    boxes += [("O", layer, box) for box in ring for layer in ("Metal1", "Metal2")]
    canvas = canvas_with(*boxes, height=3.5)
    with pytest.raises(router.RoutingError, match="net N"):
        router.route_all(canvas, 4.0, 3.5, ["N"], attempts=2)


def test_pieces_below_the_minimum_area_are_lengthened():
    canvas = canvas_with(("N", "Metal1", (1.0, 1.0, 1.16, 1.26)), ("N", "Metal1", (3.0, 1.0, 3.16, 1.26)),
                         ("O", "Metal1", (2.0, 0.0, 2.16, 3.0)))
    router.route_all(canvas, 4.0, 3.0, ["N"], attempts=1)
    for layer, least in (("Metal1", 0.09e6), ("Metal2", 0.144e6)):
        for polygon in region(canvas, "N", layer).each():
            assert polygon.area() >= least


def test_pin_access_points_land_on_distinct_tracks():
    canvas = canvas_with(("N", "Metal1", (0.5, 1.0, 3.5, 1.16)))
    router.route_all(canvas, 4.0, 3.0, ["N"], attempts=1, pins={"N": ([0.72, 1.2, 1.68], 0.5, 2.5, 2)})
    marked = {round((shape[1] + shape[3]) / 2, 3) for shape in canvas.pins["N"]["shapes"]}
    assert len(marked) == 2 and marked <= {0.72, 1.2, 1.68}


def crossing_case():
    """P runs across N's path, and walls leave room to go round P's ends but not N's."""
    walls = [(0.0, 0.0, 4.0, 0.1), (0.0, 2.9, 4.0, 3.0)]
    boxes = [("O", "Metal1", box) for box in walls]
    boxes += [("N", "Metal1", (1.92, 0.28, 2.08, 0.6)), ("N", "Metal1", (1.92, 2.4, 2.08, 2.72)),
              ("P", "Metal1", (0.9, 1.42, 1.1, 1.58)), ("P", "Metal1", (2.9, 1.42, 3.1, 1.58))]
    return canvas_with(*boxes)


METAL1_ONLY = [("Metal2", 0.0, 0.0, 4.0, 3.0)]


def test_routing_error_carries_its_net():
    canvas = crossing_case()
    with pytest.raises(router.RoutingError) as error:
        router.route_all(canvas, 4.0, 3.0, ["N", "P"], keepouts=METAL1_ONLY, attempts=1)
    assert error.value.net == "P"
    assert "routing_case" in str(error.value) and "net P" in str(error.value)


def test_a_failed_order_is_retried_with_the_failing_net_first():
    canvas = crossing_case()
    assert router.route_all(canvas, 4.0, 3.0, ["N", "P"], keepouts=METAL1_ONLY, attempts=2) == ["P", "N"]
    assert pieces(canvas, "N") == 1 and pieces(canvas, "P") == 1


def test_a_cell_that_fails_every_order_stops_the_build(tmp_path, capsys, monkeypatch):
    def refuse(self, net, access=None):
        raise router.RoutingError(f"{self.canvas.name}: net {net} could not be routed", net)

    monkeypatch.setattr(router.Router, "route", refuse)
    out = tmp_path / "build"
    assert build.main(["--out", str(out), "afkeep_and2dr_1"]) == 2
    message = capsys.readouterr().err
    assert "afkeep_and2dr_1: no order of" in message and f"net {domino.AND2DR_ORDER[0]} failed last" in message
    assert not out.exists()
