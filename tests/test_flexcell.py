import sys
from pathlib import Path
from types import SimpleNamespace

import klayout.db as db
import pytest

from afkeep.layout import tech
from afkeep.flexcell import route

ROOT = Path(__file__).resolve().parents[1]
INVERTER = (ROOT / "cells/afkeep_inv_1.spice").read_text()
NETLIST = """* a test netlist
.subckt cell A Y VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends
"""
DEVICES = [("sg13_lv_nmos", 0.74, 0.13), ("sg13_lv_pmos", 1.12, 0.13)]
PORTS = ["A", "Y", "VDD", "VSS"]


def generated(width=1.44, height=5.46, nets=("vdd", "vss", "i", "nq"),
              devices=(("sg13g2_lv_nmos", 0.74, 0.13), ("sg13g2_lv_pmos", 1.12, 0.13))):
    return route.Generated("inv_x0", width, height, list(nets), list(devices), None)


def failure(call, *args):
    with pytest.raises(route.RouteError) as caught:
        call(*args)
    return str(caught.value)


def exported(labels=("i", "nq", "vdd", "vss")):
    layout = db.Layout()
    layout.dbu = tech.DBU
    cell = layout.create_cell("inv_x0")
    metal = layout.layer(8, 0)
    cell.shapes(metal).insert(db.Box(0, 0, 1440, 440))
    text = layout.layer(8, 25)
    for index, label in enumerate(labels):
        cell.shapes(text).insert(db.Text(label, db.Trans(db.Point(100 * index, 220))))
    return layout


def test_committed_inverter_gives_the_canvas_its_sizes():
    ports, devices = route.schematic(INVERTER, "afkeep_inv_1.spice", "afkeep_inv_1")
    assert ports == PORTS
    assert devices == DEVICES
    sizes = route.inverter_sizes(devices, "afkeep_inv_1.spice")
    assert sizes == {"sg13g2_lv_nmos": (0.74, 0.13), "sg13g2_lv_pmos": (1.12, 0.13)}
    arguments = route.canvas_arguments(sizes)
    assert arguments["cell_height"] == 5.46 and arguments["cell_horplacement_grid"] == 0.48
    assert arguments["m1_vssrail_width"] == arguments["m1_vddrail_width"] == 0.44
    assert (arguments["nmos_min_w"], arguments["pmos_min_w"], arguments["l"]) == (0.74, 1.12, 0.13)


def test_every_ring_cell_schematic_reads():
    for name in ("afkeep_tap_1", "afkeep_fill_1", "afkeep_fill_2", "afkeep_fill_4"):
        text = (ROOT / f"cells/{name}.spice").read_text()
        assert route.schematic(text, name, name) == (["VDD", "VSS"], [])


@pytest.mark.parametrize("old, new, says", [
    ("w=0.74u", "w=0.74", "x.spice line 3: cannot read"),
    ("w=0.74u", "w=abcu", "x.spice line 3: cannot read"),
    ("w=0.74u", "w=0u", "x.spice line 3: cannot read"),
    (" l=0.13u", "", "x.spice line 3: cannot read"),
    (".ends\n", "", "x.spice: the subcircuit has no .ends"),
    (".subckt cell", ".subckt other", "x.spice line 2: cannot read"),
    ("XMN", "MMN", "x.spice line 3: cannot read"),
])
def test_a_garbled_netlist_fails_naming_file_and_line(old, new, says):
    message = failure(route.schematic, NETLIST.replace(old, new), "x.spice", "cell")
    assert message.startswith("schematic: ") and says in message


def test_an_empty_netlist_fails():
    assert failure(route.schematic, "* nothing\n", "x.spice", "cell") == \
        "schematic: x.spice: no .subckt cell line with ports"


def test_a_missing_netlist_fails_naming_it(tmp_path):
    message = failure(route.read_schematics, str(tmp_path / "{cell}.spice"), ["afkeep_inv_1"])
    assert message.startswith(f"schematic: {tmp_path}/afkeep_inv_1.spice: cannot read it")


@pytest.mark.parametrize("devices, says", [
    (DEVICES + [("sg13_lv_nmos", 0.74, 0.13)], "more than one sg13_lv_nmos"),
    (DEVICES[:1], "no sg13_lv_pmos"),
    ([("sg13_hv_nmos", 0.74, 0.45)] + DEVICES[1:], "model sg13_hv_nmos is none of"),
])
def test_the_inverter_needs_one_device_of_each_kind(devices, says):
    assert says in failure(route.inverter_sizes, devices, "x.spice")


@pytest.mark.parametrize("nmos_length, pmos_length", [(0.13, 0.131), (0.131, 0.13)])
def test_gate_lengths_a_nanometre_apart_fail(nmos_length, pmos_length):
    sizes = {"sg13g2_lv_nmos": (0.74, nmos_length), "sg13g2_lv_pmos": (1.12, pmos_length)}
    assert "the canvas takes one l" in failure(route.canvas_arguments, sizes)


@pytest.mark.parametrize("width, passes", [(0.44, True), (1.115, True), (0.443, False), (0.0, False), (-0.44, False)])
def test_rail_width_must_lie_on_the_grid(width, passes):
    sizes = {"sg13g2_lv_nmos": (0.74, 0.13), "sg13g2_lv_pmos": (1.12, 0.13)}
    if passes:
        assert route.canvas_arguments(sizes, width)["m1_vddrail_width"] == width
    else:
        assert failure(route.canvas_arguments, sizes, width).startswith("template parameter: rail width")


def test_a_cell_that_agrees_passes_in_either_device_order():
    assert route.judge("afkeep_inv_1", generated(), PORTS, DEVICES) == []
    assert route.judge("afkeep_inv_1", generated(), PORTS, DEVICES[::-1]) == []
    swapped = generated(devices=(("sg13g2_lv_pmos", 1.12, 0.13), ("sg13g2_lv_nmos", 0.74, 0.13)))
    assert route.judge("afkeep_inv_1", swapped, PORTS, DEVICES) == []


@pytest.mark.parametrize("devices", [
    (("sg13g2_lv_nmos", 0.741, 0.13), ("sg13g2_lv_pmos", 1.12, 0.13)),
    (("sg13g2_lv_nmos", 0.739, 0.13), ("sg13g2_lv_pmos", 1.12, 0.13)),
    (("sg13g2_lv_nmos", 0.74, 0.13), ("sg13g2_lv_pmos", 1.12, 0.131)),
    (("sg13g2_lv_nmos", 0.74, 0.13),),
])
def test_devices_a_nanometre_off_fail(devices):
    problems = route.judge("afkeep_inv_1", generated(devices=devices), PORTS, DEVICES)
    assert len(problems) == 1 and problems[0].startswith("devices ")
    assert "the schematic has sg13g2_lv_nmos w 0.74 l 0.13, sg13g2_lv_pmos w 1.12 l 0.13" in problems[0]


@pytest.mark.parametrize("height", [5.461, 5.459])
def test_a_height_a_nanometre_off_fails(height):
    assert route.judge("afkeep_inv_1", generated(height=height), PORTS, DEVICES) == \
        [f"height {height} um is not the row height 5.46"]


@pytest.mark.parametrize("width", [1.441, 1.439, 0.0])
def test_a_width_off_the_sites_fails(width):
    problems = route.judge("afkeep_inv_1", generated(width=width), PORTS, DEVICES)
    assert problems == [f"width {route.number(width)} um is not a whole number of 0.48 um sites"]


def test_ports_that_do_not_map_fail():
    problems = route.judge("afkeep_inv_1", generated(nets=("vdd", "vss", "a", "nq")), PORTS, DEVICES)
    assert problems == ["flexcell ports a nq vdd vss, expected i nq vdd vss"]
    problems = route.judge("afkeep_inv_1", generated(), ["A", "Z", "VDD", "VSS"], DEVICES)
    assert problems == ["ports become A VDD VSS Y, the schematic has A VDD VSS Z"]


def test_rename_changes_names_and_adds_the_boundary_only():
    layout = exported()
    top = route.rename(layout, "inv_x0", "afkeep_inv_1", route.CELLS["afkeep_inv_1"][2], 1.44, 5.46)
    assert top.name == "afkeep_inv_1" and layout.cell("inv_x0") is None
    labels = sorted(shape.text_string for shape in top.shapes(layout.layer(8, 25)).each())
    assert labels == sorted(PORTS)
    assert [shape.box for shape in top.shapes(layout.layer(8, 0)).each()] == [db.Box(0, 0, 1440, 440)]
    assert [shape.box for shape in top.shapes(layout.layer(189, 4)).each()] == [db.Box(0, 0, 1440, 5460)]


@pytest.mark.parametrize("labels, old, says", [
    (("i", "nq", "vdd", "vss", "x"), "inv_x0", "label 'x' on 8/25 is none of the flexcell ports"),
    (("i", "vdd", "vss"), "inv_x0", "no label for flexcell port nq"),
    (("i", "nq", "vdd", "vss"), "inv_x1", "the exported layout has no cell inv_x1"),
])
def test_rename_fails_on_labels_or_cells_it_does_not_know(labels, old, says):
    message = failure(route.rename, exported(labels), old, "afkeep_inv_1", route.CELLS["afkeep_inv_1"][2], 1.44, 5.46)
    assert message.startswith("export: afkeep_inv_1: ") and says in message


def test_a_missing_package_fails_at_import_and_leaves_nothing(tmp_path, monkeypatch, capsys):
    (tmp_path / "afkeep_inv_1.gds").write_text("stale")
    (tmp_path / "report.md").write_text("stale")
    for name in ("c4m", "c4m.flexcell", "c4m.pdk", "c4m.pdk.ihpsg13g2"):
        monkeypatch.setitem(sys.modules, name, None)
    assert route.main(["--out", str(tmp_path), "--schematic", str(ROOT / "cells/{cell}.spice")]) == 1
    error = capsys.readouterr().err
    assert "flexcell: import: ModuleNotFoundError: import of c4m.flexcell halted" in error
    assert error.splitlines()[-1] == "pdkmaster route: FAIL at import"
    assert list(tmp_path.iterdir()) == []


def test_a_garbled_schematic_fails_before_import(tmp_path, capsys):
    (tmp_path / "afkeep_inv_1.spice").write_text(NETLIST.replace("cell", "afkeep_inv_1").replace("w=1.12u", "w=1.12"))
    out = tmp_path / "out"
    assert route.main(["--out", str(out), "--schematic", str(tmp_path / "{cell}.spice")]) == 1
    error = capsys.readouterr().err
    assert f"flexcell: schematic: {tmp_path}/afkeep_inv_1.spice line 4: cannot read" in error
    assert list(out.iterdir()) == []


def test_a_failed_export_leaves_nothing_half_written(tmp_path, monkeypatch):
    names = ["afkeep_inv_1", "afkeep_fill_1"]
    found = {"afkeep_inv_1": generated(), "afkeep_fill_1": generated(width=0.48, nets=("vdd", "vss"), devices=())}
    found["afkeep_fill_1"] = found["afkeep_fill_1"]._replace(flexcell="fill")

    def export(packages, cell, name, path):
        if name == "afkeep_fill_1":
            raise route.RouteError("export", f"{name}: export2db: broken")
        path.write_text("gds")

    monkeypatch.setattr(route, "load", lambda: SimpleNamespace())
    monkeypatch.setattr(route, "make_canvas", lambda packages, arguments: None)
    monkeypatch.setattr(route, "generate", lambda packages, canvas, wanted: found)
    monkeypatch.setattr(route, "export", export)
    message = failure(route.run, tmp_path, names, str(ROOT / "cells/{cell}.spice"))
    assert message == "export: afkeep_fill_1: export2db: broken"
    assert list(tmp_path.iterdir()) == []
