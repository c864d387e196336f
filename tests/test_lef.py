import dataclasses

import klayout.db as db
import pytest

from afkeep import build, cells
from afkeep.layout.canvas import Canvas
from afkeep.views import lef


def canvas_with(*boxes, width=4.0):
    canvas = Canvas("lef_case")
    canvas.width = width
    for layer, box in boxes:
        canvas.box(layer, *box)
    return canvas


def transistor(canvas, x, y):
    """A gate 0.5 um wide below a poly contact at (x, y), with its Metal1 pad."""
    canvas.poly_contact(x, y)
    canvas.box("GatPoly", x - 0.065, 0.2, x + 0.065, y)
    canvas.box("Activ", x - 0.45, 0.3, x + 0.45, 0.8)


def sections(text, cell):
    """{(section, layer): [box in nm]} and {pin: [ANTENNA lines]} of one MACRO."""
    rects, antennas, section, layer, inside = {}, {}, None, None, False
    for line in text.splitlines():
        words = line.replace(";", " ").split()
        if words[:2] == ["MACRO", cell]:
            inside = True
        elif words[:2] == ["END", cell]:
            break
        elif not inside or not words:
            continue
        elif words[0] == "PIN":
            section = words[1]
        elif words[0] == "OBS":
            section = "OBS"
        elif words[0] == "LAYER":
            layer = words[1]
        elif words[0] == "RECT":
            box = db.Box(*(round(float(value) * 1000) for value in words[1:5]))
            rects.setdefault((section, layer), []).append(box)
        elif words[0].startswith("ANTENNA"):
            antennas.setdefault(section, []).append(" ".join(words))
    assert inside, f"no MACRO {cell}"
    return rects, antennas


def figure(antennas, pin, key):
    found = [line for line in antennas.get(pin, []) if line.startswith(key)]
    assert len(found) == 1, f"{pin}: {antennas.get(pin)}"
    return float(found[0].split()[1])


def merged(boxes):
    return db.Region(boxes).merged()


def same(region, other):
    return (region ^ other).is_empty()


def grown(box, side):
    left, bottom, right, top = box.left, box.bottom, box.right, box.top
    return db.Box(left - (side == 0), bottom - (side == 1), right + (side == 2), top + (side == 3))


# pin metal

def strapped():
    """Pin A on Metal1, strapped on Metal2 to a second Metal1 bar above a gate, and net O crossing it."""
    canvas = canvas_with(("Via1", (0.455, 1.7, 0.645, 1.89)), ("Metal2", (0.4, 1.65, 3.0, 1.95)),
                         ("Via1", (2.655, 1.7, 2.845, 1.89)), ("Metal1", (2.6, 1.0, 2.9, 2.0)),
                         ("Metal2", (0.2, 1.1, 1.2, 1.3)), ("Metal2", (0.2, 2.4, 3.0, 2.6)),
                         ("Metal1", (1.5, 2.3, 1.8, 2.7)))
    canvas.pin("A", "Metal1", 0.4, 1.0, 0.7, 2.0)
    transistor(canvas, 2.75, 1.2)
    return canvas


def test_strap_and_the_metal_beyond_it_belong_to_the_pin():
    rects, _ = sections(lef.macro(strapped(), "CORE", ["A"]), "lef_case")
    strap = db.Box(400, 1650, 3000, 1950)
    assert same(merged(rects[("A", "Metal2")]), db.Region(strap))
    bars = db.Region([db.Box(400, 1000, 700, 2000), db.Box(2600, 1000, 2900, 2000)])
    assert same(merged(rects[("A", "Metal1")]), bars)
    obstruction = merged(rects[("OBS", "Metal2")])
    assert same(obstruction, db.Region([db.Box(200, 1100, 1200, 1300), db.Box(200, 2400, 3000, 2600)]))
    assert obstruction.interacting(db.Region(strap)).is_empty()
    assert same(merged(rects[("OBS", "Metal1")]), db.Region(db.Box(1500, 2300, 1800, 2700)))


def test_gate_is_found_across_the_strap():
    _, antennas = sections(lef.macro(strapped(), "CORE", ["A"]), "lef_case")
    assert antennas["A"] == ["ANTENNAMODEL OXIDE1", "ANTENNAGATEAREA 0.065 LAYER Metal1"]


def test_metal_crossing_without_a_cut_stays_apart():
    canvas = strapped()
    canvas.pin("O", "Metal2", 0.2, 1.1, 1.2, 1.3, direction="OUTPUT")
    canvas.box("Cont", 0.15, 0.4, 0.31, 0.56)
    canvas.box("Activ", 0.05, 0.3, 0.41, 0.66)
    canvas.box("Metal1", 0.1, 0.35, 0.36, 1.3)
    canvas.box("Via1", 0.15, 1.105, 0.34, 1.295)
    rects, antennas = sections(lef.macro(canvas, "CORE", ["A", "O"]), "lef_case")
    assert same(merged(rects[("O", "Metal2")]), db.Region(db.Box(200, 1100, 1200, 1300)))
    assert same(merged(rects[("O", "Metal1")]), db.Region(db.Box(100, 350, 360, 1300)))
    assert same(merged(rects[("A", "Metal2")]), db.Region(db.Box(400, 1650, 3000, 1950)))
    assert antennas["O"] == ["ANTENNADIFFAREA 0.1296 LAYER Metal1"]


@pytest.mark.parametrize("order", [["A", "B"], ["B", "A"]])
def test_pins_sharing_metal_fail(order):
    canvas = strapped()
    canvas.pin("B", "Metal1", 2.6, 1.0, 2.9, 1.3)
    with pytest.raises(ValueError, match="lef_case: pins [AB] and [AB] share metal"):
        lef.macro(canvas, "CORE", order)


# maximal rectangles

SHAPES = {
    # name: (boxes, narrowest part, rectangles)
    "L": ([(0, 0, 100, 300), (0, 0, 300, 100)], 100, 2),
    "L with a thin foot": ([(0, 0, 100, 300), (0, 0, 300, 60)], 60, 2),
    "L with a thin leg": ([(0, 0, 60, 300), (0, 0, 300, 100)], 60, 2),
    "plus": ([(100, 0, 200, 300), (0, 100, 300, 200)], 100, 2),
    "T": ([(0, 200, 300, 300), (100, 0, 200, 300)], 100, 2),
    "U": ([(0, 0, 300, 100), (0, 0, 100, 300), (200, 0, 300, 300)], 100, 3),
    "ring": ([(0, 0, 300, 100), (0, 200, 300, 300), (0, 0, 100, 300), (200, 0, 300, 300)], 100, 4),
}


@pytest.mark.parametrize("name", SHAPES)
def test_cover_is_few_maximal_rectangles(name):
    boxes, narrowest, count = SHAPES[name]
    shape = merged([db.Box(*box) for box in boxes])
    assert shape.count() == 1
    polygon = next(iter(shape.each()))
    cover = lef.cover(polygon, "case")
    assert len(cover) == count
    assert same(merged(cover), shape)
    for box in cover:
        assert min(box.width(), box.height()) >= narrowest
        for side in range(4):
            assert not (db.Region(grown(box, side)) - shape).is_empty(), f"{box} can grow on side {side}"


def test_rectangles_are_sorted_and_repeatable():
    shape = merged([db.Box(0, 200, 300, 300), db.Box(100, 0, 200, 300), db.Box(500, 0, 600, 100)])
    first = lef.rectangles(shape, "case")
    assert first == lef.rectangles(shape, "case")
    assert first == sorted(first, key=lambda box: (box.bottom, box.left, box.top, box.right))
    assert [lef.rect(box) for box in first] == ["RECT 0.1 0 0.2 0.3 ;", "RECT 0.5 0 0.6 0.1 ;",
                                                "RECT 0 0.2 0.3 0.3 ;"]


def test_non_manhattan_metal_names_the_cell():
    canvas = strapped()
    slanted = db.Polygon([db.Point(3200, 200), db.Point(3800, 200), db.Point(3800, 800)])
    canvas.cell.shapes(canvas.layers["Metal1"]).insert(slanted)
    with pytest.raises(ValueError, match="lef_case Metal1: .* is not Manhattan"):
        lef.macro(canvas, "CORE", ["A"])


def test_non_manhattan_metal_stops_the_build_before_writing(tmp_path, capsys, monkeypatch):
    fill = cells.CELLS["afkeep_fill_1"]

    def draw(canvas, circuit):
        fill.draw(canvas, circuit)
        canvas.cell.shapes(canvas.layers["Metal2"]).insert(
            db.Polygon([db.Point(100, 1000), db.Point(400, 1000), db.Point(100, 1300)]))

    monkeypatch.setitem(cells.CELLS, "afkeep_fill_1", dataclasses.replace(fill, draw=draw))
    out = tmp_path / "build"
    assert build.main(["--out", str(out), "afkeep_fill_1"]) == 2
    assert "LEF: afkeep_fill_1 Metal2:" in capsys.readouterr().err
    assert not out.exists()


# garbled pins

def test_pin_without_a_mark_names_the_cell():
    canvas = strapped()
    canvas.pins["A"]["shapes"] = []
    with pytest.raises(ValueError, match="lef_case: pin A has no marked shape"):
        lef.macro(canvas, "CORE", ["A"])


def test_mark_off_the_metal_names_the_cell():
    canvas = strapped()
    canvas.pins["A"]["shapes"].append(("Metal2", 3.2, 0.2, 3.4, 0.4))
    with pytest.raises(ValueError, match="lef_case: pin A is marked where there is no Metal2"):
        lef.macro(canvas, "CORE", ["A"])


def test_port_without_a_pin_names_the_cell():
    with pytest.raises(ValueError, match="lef_case: port B has no pin shape"):
        lef.macro(strapped(), "CORE", ["A", "B"])


def test_input_reaching_no_gate_fails():
    canvas = canvas_with(("Metal1", (0.4, 1.0, 0.7, 2.0)))
    canvas.pin("A", "Metal1", 0.4, 1.0, 0.7, 1.5)
    with pytest.raises(ValueError, match="lef_case: input pin A reaches no gate or diffusion"):
        lef.macro(canvas, "CORE", ["A"])


def test_output_reaching_no_diffusion_fails():
    canvas = strapped()
    canvas.pins["A"]["direction"] = "OUTPUT"
    with pytest.raises(ValueError, match="lef_case: output pin A reaches no diffusion"):
        lef.macro(canvas, "CORE", ["A"])


def test_area_rounds_half_up_to_four_decimals():
    assert [lef.area(value) for value in (241800, 1234549, 1234550, 50, 49)] == [
        "0.2418", "1.2345", "1.2346", "0.0001", "0"]


# antenna figures

def inverter(second_gate=None):
    """An input A on one gate, an output Y on the drain beside it and VSS on the source; second_gate puts a
    narrower gate on A or on Y."""
    canvas = canvas_with(("Activ", (0.4, 0.3, 2.4, 0.8)), ("GatPoly", (1.135, 0.2, 1.265, 1.6)),
                         ("Cont", (1.8, 0.47, 1.96, 0.63)), ("Cont", (0.6, 0.47, 0.76, 0.63)),
                         ("Metal1", (0.55, 0.0, 0.81, 0.68)))
    canvas.poly_contact(1.2, 1.6)
    canvas.pin("A", "Metal1", 1.0, 1.5, 1.4, 2.2)
    canvas.pin("Y", "Metal1", 1.75, 0.42, 2.01, 1.3, direction="OUTPUT")
    canvas.pin("VSS", "Metal1", 0.0, 0.0, 4.0, 0.16, use="GROUND", direction="INOUT")
    if second_gate:
        canvas.box("Activ", 2.8, 0.3, 3.6, 0.6)
        canvas.box("GatPoly", 3.135, 0.2, 3.265, 2.6)
        canvas.poly_contact(3.2, 2.6)
        if second_gate == "A":
            canvas.box("Metal1", 1.0, 2.5, 3.4, 2.7)
            canvas.box("Metal1", 1.0, 2.0, 1.4, 2.7)
        else:
            canvas.box("Metal1", 1.75, 2.5, 3.4, 2.7)
            canvas.box("Metal1", 1.75, 1.0, 2.01, 2.7)
    return canvas


def test_gate_area_is_every_gate_on_the_pin():
    _, antennas = sections(lef.macro(inverter(), "CORE", ["A", "Y", "VSS"]), "lef_case")
    assert figure(antennas, "A", "ANTENNAGATEAREA") == pytest.approx(0.065)
    _, antennas = sections(lef.macro(inverter("A"), "CORE", ["A", "Y", "VSS"]), "lef_case")
    assert figure(antennas, "A", "ANTENNAGATEAREA") == pytest.approx(0.065 + 0.039)


def test_diffusion_area_is_the_contacted_side_of_the_gate():
    _, antennas = sections(lef.macro(inverter(), "CORE", ["A", "Y", "VSS"]), "lef_case")
    assert figure(antennas, "Y", "ANTENNADIFFAREA") == pytest.approx(1.135 * 0.5)


@pytest.mark.parametrize("second_gate", [None, "Y"])
def test_each_direction_gets_its_own_figure(second_gate):
    _, antennas = sections(lef.macro(inverter(second_gate), "CORE", ["A", "Y", "VSS"]), "lef_case")
    keys = {pin: [line.split()[0] for line in lines] for pin, lines in antennas.items()}
    assert keys == {"A": ["ANTENNAMODEL", "ANTENNAGATEAREA"], "Y": ["ANTENNADIFFAREA"]}


# rectangles against the drawn metal

def with_obstruction_cut():
    """strapped with a Via1 between two pieces of metal that belong to no pin."""
    canvas = strapped()
    canvas.box("Via1", 1.555, 2.405, 1.745, 2.595)
    return canvas


def test_rectangles_rebuild_the_metal_and_no_cut_joins_two_sections():
    canvas = with_obstruction_cut()
    rects, _ = sections(lef.macro(canvas, "CORE", ["A"]), "lef_case")
    for layer in (*lef.METALS, "Via1"):
        mine = {section: merged(boxes) for (section, box_layer), boxes in rects.items() if box_layer == layer}
        assert same(merged([box for section in mine for box in rects[(section, layer)]]), canvas.region(layer))
        for section, region in mine.items():
            for box in rects[(section, layer)]:
                for side in range(4):
                    assert not (db.Region(grown(box, side)) - region).is_empty(), f"{section} {layer} {box}"
    for cut in canvas.region("Via1").each():
        owners = {section for (section, layer), boxes in rects.items()
                  if not merged(boxes).overlapping(db.Region(cut)).is_empty()}
        assert len(owners) == 1, f"Via1 {cut} joins {owners}"


def test_every_via1_cut_is_given_in_its_pin_or_the_obstruction():
    rects, _ = sections(lef.macro(with_obstruction_cut(), "CORE", ["A"]), "lef_case")
    assert same(merged(rects[("A", "Via1")]), db.Region([db.Box(455, 1700, 645, 1890), db.Box(2655, 1700, 2845, 1890)]))
    assert same(merged(rects[("OBS", "Via1")]), db.Region(db.Box(1555, 2405, 1745, 2595)))


def test_a_cell_without_via1_gives_none():
    text = lef.macro(inverter(), "CORE", ["A", "Y", "VSS"])
    assert "Via1" not in text


# supply and bias pins

def biased(attributes=None):
    """inverter() with rails across the width and a bias VB on Metal2 over a gate of its own, marked POWER as
    the layout marks VPW."""
    canvas = inverter()
    canvas.pins["VSS"]["shapes"] = []
    canvas.pin("VSS", "Metal1", 0.0, -0.22, 4.0, 0.22, use="GROUND", direction="INOUT")
    canvas.pin("VDD", "Metal1", 0.0, 5.24, 4.0, 5.68, use="POWER", direction="INOUT")
    transistor(canvas, 3.2, 1.6)
    canvas.box("Metal1", 3.12, 1.4, 3.28, 2.2)
    canvas.box("Via1", 3.105, 1.905, 3.295, 2.095)
    canvas.pin("VB", "Metal2", 3.1, 1.85, 3.3, 2.9, use="POWER", direction="INOUT")
    return lef.macro(canvas, "CORE", ["A", "Y", "VB", "VDD", "VSS"], attributes)


def pin_lines(text, pin):
    lines = text.splitlines()
    start = lines.index(f"  PIN {pin}")
    return [line.strip() for line in lines[start:lines.index(f"  END {pin}", start)]]


def test_a_bias_pin_takes_the_given_use_and_no_abutment():
    text = biased({"VB": {"use": "ANALOG", "direction": "INPUT"}})
    lines = pin_lines(text, "VB")
    assert lines[1:3] == ["DIRECTION INPUT ;", "USE ANALOG ;"]
    assert "SHAPE ABUTMENT ;" not in lines
    _, antennas = sections(text, "lef_case")
    assert figure(antennas, "VB", "ANTENNAGATEAREA") == pytest.approx(0.065)


def test_only_the_rails_abut():
    text = biased()
    for pin, use in (("VDD", "POWER"), ("VSS", "GROUND")):
        assert pin_lines(text, pin)[2:4] == [f"USE {use} ;", "SHAPE ABUTMENT ;"]
    lines = pin_lines(text, "VB")
    assert lines[1:3] == ["DIRECTION INOUT ;", "USE POWER ;"]
    assert "SHAPE ABUTMENT ;" not in lines


def test_a_rail_short_of_one_side_does_not_abut():
    canvas = inverter()
    canvas.pin("VDD", "Metal1", 0.0, 5.24, 3.52, 5.68, use="POWER", direction="INOUT")
    assert "SHAPE ABUTMENT ;" not in pin_lines(lef.macro(canvas, "CORE", ["A", "Y", "VDD"]), "VDD")


@pytest.mark.parametrize("attributes, message", [
    ({"VC": {"use": "ANALOG"}}, "attributes are given for VC, which is no port"),
    ({"VB": {"use": "BIAS"}}, "pin VB has the unknown LEF attributes"),
    ({"VB": {"direction": "IN"}}, "pin VB has the unknown LEF attributes"),
    ({"VB": {"shape": "ABUTMENT"}}, "pin VB has the unknown LEF attributes"),
])
def test_unknown_pin_attributes_fail(attributes, message):
    with pytest.raises(ValueError, match=f"lef_case: {message}"):
        biased(attributes)


def test_the_built_pulse_generator_has_vpw_as_an_analog_input(library):
    text = library["lef/afkeep.lef"]
    start = text.index("MACRO afkeep_pulse_1\n")
    macro = text[start:text.index("END afkeep_pulse_1\n", start)]
    lines = pin_lines(macro, "VPW")
    assert lines[1:3] == ["DIRECTION INPUT ;", "USE ANALOG ;"]
    assert "SHAPE ABUTMENT ;" not in lines
    assert text.count("SHAPE ABUTMENT ;") == 2 * text.count("\nMACRO ")
