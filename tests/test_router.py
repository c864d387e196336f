import klayout.db as db
import numpy as np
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
    ring = [(1.0, 1.0, 3.0, 1.2), (1.0, 2.8, 3.0, 3.0), (1.0, 1.0, 1.2, 3.0), (2.8, 1.0, 3.0, 3.0)]
    boxes = [("N", "Metal1", (0.2, 0.2, 0.36, 0.5)), ("N", "Metal1", (1.92, 1.92, 2.08, 2.08))]
    boxes += [("O", layer, box) for box in ring for layer in ("Metal1", "Metal2")]
    canvas = canvas_with(*boxes, height=3.5)
    with pytest.raises(router.RoutingError) as error:
        router.route_all(canvas, 4.0, 3.5, ["N"], attempts=1)
    assert error.value.net == "N"
    assert "routing_case" in str(error.value) and "net N" in str(error.value)


def test_a_net_in_the_way_is_ripped_up_and_routed_again():
    canvas = crossing_case()
    assert router.route_all(canvas, 4.0, 3.0, ["N", "P"], keepouts=METAL1_ONLY, attempts=1) == ["N", "P"]
    assert pieces(canvas, "N") == 1 and pieces(canvas, "P") == 1
    wall = region(canvas, "O", "Metal1")
    for net in ("N", "P"):
        assert region(canvas, net, "Metal1").separation_check(wall, 180).is_empty()
    assert region(canvas, "N", "Metal1").separation_check(region(canvas, "P", "Metal1"), 180).is_empty()


def test_a_failed_order_is_retried_with_the_failing_net_first(monkeypatch):
    monkeypatch.setattr(router, "RIP_LIMIT", 0)
    canvas = crossing_case()
    with pytest.raises(router.RoutingError) as error:
        router.route_all(canvas, 4.0, 3.0, ["N", "P"], keepouts=METAL1_ONLY, attempts=1)
    assert error.value.net == "P"
    canvas = crossing_case()
    assert router.route_all(canvas, 4.0, 3.0, ["N", "P"], keepouts=METAL1_ONLY, attempts=2) == ["P", "N"]
    assert pieces(canvas, "N") == 1 and pieces(canvas, "P") == 1


def test_a_cell_that_fails_every_order_stops_the_build(tmp_path, capsys, monkeypatch):
    def refuse(self, net, access=None, soft=False):
        raise router.RoutingError(f"{self.canvas.name}: net {net} could not be routed", net)

    monkeypatch.setattr(router.Router, "route", refuse)
    out = tmp_path / "build"
    assert build.main(["--out", str(out), "afkeep_and2dr_1"]) == 2
    message = capsys.readouterr().err
    assert "afkeep_and2dr_1: no order of" in message and f"net {domino.AND2DR_ORDER[0]} failed last" in message
    assert not out.exists()


def test_grow_candidates_cover_the_missing_area():
    box = db.Box(0, 0, 290, 260)
    for candidate in router._candidates(box, 14600):
        assert candidate.contains(box.p1) and candidate.contains(box.p2)
        assert candidate.area() >= box.area() + 14600


def test_grow_candidates_include_growth_on_both_axes():
    box = db.Box(0, 0, 290, 260)
    both = [candidate for candidate in router._candidates(box, 14600)
            if candidate.width() > box.width() and candidate.height() > box.height()
            and candidate.width() != candidate.height()]
    assert both
    assert max(candidate.width() for candidate in both) - box.width() < 14600 / 260


def test_a_small_pad_keeps_room_to_grow():
    # a pad below the minimum area, walled in on three sides, joined only through Via1, and another net
    # whose straight path runs past its open side
    walls = [(1.14, 1.0, 1.3, 1.6), (1.99, 1.0, 2.15, 1.6), (1.14, 1.44, 2.15, 1.6)]
    canvas = canvas_with(("P", "Metal1", (1.5, 1.0, 1.79, 1.26)), ("P", "Metal2", (3.0, 2.2, 3.2, 2.8)),
                         ("N", "Metal1", (0.3, 0.64, 0.46, 0.84)), ("N", "Metal1", (3.3, 0.64, 3.46, 0.84)),
                         *[("O", "Metal1", wall) for wall in walls])
    router.route_all(canvas, 4.0, 3.0, ["N", "P"], attempts=1)
    pad = region(canvas, "P", "Metal1")
    assert all(polygon.area() >= 90000 for polygon in pad.each())
    assert pad.separation_check(region(canvas, "N", "Metal1"), 180).is_empty()


def test_a_pad_with_no_room_is_left_on_metal1():
    # the pad cannot grow in any direction, so a via on it alone would leave it too small
    walls = [(1.14, 0.5, 1.32, 0.87), (1.14, 1.39, 1.32, 1.6), (1.99, 0.5, 2.15, 1.6), (1.14, 1.44, 2.15, 1.6),
             (1.5, 0.5, 1.79, 0.82)]
    pad = (1.5, 1.0, 1.79, 1.26)
    canvas = canvas_with(("P", "Metal1", pad), ("P", "Metal2", (3.0, 2.2, 3.2, 2.8)),
                         *[("O", "Metal1", wall) for wall in walls])
    router.route_all(canvas, 4.0, 3.0, ["P"], attempts=1)
    assert all(polygon.area() >= 90000 for polygon in region(canvas, "P", "Metal1").each())
    cuts = db.Region(canvas.cell.shapes(canvas.layers["Via1"]))
    assert cuts.interacting(db.Region(db.Box(1500, 1000, 1790, 1260))).is_empty()
    assert pieces(canvas, "P") == 1


def test_a_wire_joined_to_wide_metal_of_its_net_keeps_the_wide_spacing():
    # a wire 0.06 from N's wide bar is joined to it, so it must stand 0.22 from O's column, not 0.18
    canvas = canvas_with(("N", "Metal1", (0.0, 0.0, 0.32, 3.0)), ("O", "Metal1", (0.74, 0.5, 0.9, 2.5)))
    route = router.Router(canvas, 4.0, 3.0)
    half = router.WIDTH["Metal1"] / 2
    blocked = route._blocked("N", "Metal1", half, half)
    j = int(np.argmin(np.abs(route.ys - 1.5)))
    assert blocked[int(np.argmin(np.abs(route.xs - 0.48))), j]
    assert not blocked[int(np.argmin(np.abs(route.xs - 0.44))), j]


def test_pieces_of_one_net_corner_to_corner_are_joined():
    canvas = canvas_with(("N", "Metal2", (1.5, 1.26, 3.62, 1.46)), ("N", "Metal2", (3.815, 1.02, 7.085, 1.22)),
                         width=8.0)
    route = router.Router(canvas, 8.0, 3.0)
    route._close("N", "Metal2")
    joined = region(canvas, "N", "Metal2")
    assert joined.space_check(210).is_empty() and joined.width_check(200).is_empty()
    assert joined.count() == 1


def test_a_corner_gap_beside_a_reserved_run_is_closed_around_it():
    canvas = canvas_with(("N", "Metal2", (1.5, 1.26, 3.665, 1.46)), ("N", "Metal2", (3.815, 1.02, 7.085, 1.22)),
                         width=8.0)
    route = router.Router(canvas, 8.0, 3.0, keepouts=[("Metal2", 3.77, 1.23, 4.87, 2.81)])
    route._close("N", "Metal2")
    joined = region(canvas, "N", "Metal2")
    assert joined.space_check(210).is_empty() and joined.width_check(200).is_empty()
    assert joined.count() == 1
    assert joined.overlapping(db.Region(db.Box(3770, 1230, 4870, 2810))).is_empty()
