import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from afkeep import build, cells
from afkeep.char import characterise, hand, liberty, logic, sim, tables

ROOT = Path(__file__).resolve().parents[1]
TT = {"name": "tt", "process": "tt", "vdd": 1.2, "temp": 27}
DUAL = logic.Cell("afkeep_and2dr_1", ["A", "A_N", "B", "B_N"], {"Y": "A & B", "Y_N": "A_N | B_N"},
                  {"A": "A_N", "B": "B_N"})


def point(delay_1=100e-12, delay_2=120e-12, **changes):
    values = {name: 0.0 for name in sim.FIELDS}
    values.update(delay_1=delay_1, delay_2=delay_2, slew_1=50e-12, slew_2=60e-12, charge_1=-20e-15,
                  charge_2=-10e-15, pin_1=-2e-15, pin_2=2e-15)
    values.update(changes)
    return values


# functions and arcs

def test_dual_rail_arcs():
    arcs = {(arc.related, arc.output): arc for arc in DUAL.arcs()}
    assert sorted(arcs) == [("A", "Y"), ("A_N", "Y_N"), ("B", "Y"), ("B_N", "Y_N")]
    assert arcs["A", "Y"].sides == [{"B": 1, "B_N": 0}]
    assert arcs["B_N", "Y_N"].sides == [{"A": 1, "A_N": 0}]
    assert {arc.sense for arc in arcs.values()} == {"positive_unate"}
    assert len(DUAL.states()) == 4


def test_inverter_arc_is_negative():
    (arc,) = logic.Cell("inv", ["A"], {"Y": "~A"}).arcs()
    assert (arc.related, arc.sense, arc.sides) == ("A", "negative_unate", [{}])


def test_precedence_and_liberty_text():
    tree = logic.parse("!A & B | C ^ D")
    assert logic.liberty(tree) == "((!A&B)|(C^D))"
    assert logic.evaluate(tree, {"A": 0, "B": 1, "C": 0, "D": 0}) == 1


@pytest.mark.parametrize("text, message", [("A &", "expected a pin"), ("A @ B", "cannot read"),
                                           ("(A & B", "unbalanced"), ("", "empty")])
def test_garbled_function_fails(text, message):
    with pytest.raises(logic.LogicError, match=message):
        logic.parse(text)


def test_function_of_unknown_pin_fails():
    with pytest.raises(logic.LogicError, match="names C, not an input"):
        logic.Cell("bad", ["A", "B"], {"Y": "A & C"})


def test_binate_arc_has_one_arc_for_each_side_state():
    arcs = logic.Cell("xor", ["A", "B"], {"Y": "A ^ B"}).arcs()
    found = [(arc.related, arc.sense, arc.when) for arc in arcs]
    assert found == [("A", "positive_unate", "!B"), ("A", "negative_unate", "B"),
                     ("B", "positive_unate", "!A"), ("B", "negative_unate", "A")]


def test_dual_rail_xor_moves_the_partner_with_its_pin():
    cell = logic.Cell("xor2dr", ["A", "A_N", "B", "B_N"], {"Y": "A & B_N | A_N & B"}, {"A": "A_N", "B": "B_N"})
    found = [(arc.related, arc.sense, arc.when) for arc in cell.arcs()]
    assert ("A", "positive_unate", "!B&B_N") in found and ("A", "negative_unate", "B&!B_N") in found
    assert ("A_N", "negative_unate", "!B&B_N") in found and ("A_N", "positive_unate", "B&!B_N") in found


# tables

def test_slowest_side_state_either_way_round():
    slews, loads = [0.02e-9, 0.1e-9], [1e-15]
    first = {(slews[0], 1e-15): point(200e-12, slew_1=11e-12), (slews[1], 1e-15): point(300e-12, slew_1=12e-12)}
    second = {(slews[0], 1e-15): point(150e-12, slew_1=21e-12), (slews[1], 1e-15): point(400e-12, slew_1=22e-12)}
    made = tables.build("positive_unate", [first, second], slews, loads, 1.2, 20e-9)
    assert made.rise == [[200e-12], [400e-12]]
    assert made.rise_transition == [[11e-12], [22e-12]]
    assert made.sides[0] == [[0], [1]]
    swapped = tables.build("positive_unate", [second, first], slews, loads, 1.2, 20e-9)
    assert swapped.rise == [[200e-12], [400e-12]] and swapped.sides[0] == [[1], [0]]


def test_negative_arc_puts_the_first_edge_in_the_fall_table():
    run = {(0.02e-9, 1e-15): point(100e-12, 130e-12)}
    made = tables.build("negative_unate", [run], [0.02e-9], [1e-15], 1.2, 20e-9)
    assert made.fall == [[100e-12]] and made.rise == [[130e-12]]


def test_energy_takes_off_leakage_and_the_load_charge():
    sample = point(charge_1=-30e-15, leak_1=-1e-9)
    # 1.2 V * 30 fC, less 1.2 nW over 20 ns, less 10 fF * 1.44 V2
    expected = 36e-15 - 24e-18 - 14.4e-15
    assert tables.energy(sample, 1, 10e-15, 1.2, 20e-9) == pytest.approx(expected)
    assert tables.energy(sample, 1, 0.0, 1.2, 20e-9) == pytest.approx(36e-15 - 24e-18)
    assert tables.energy(sample, 1, 10e-15, 1.2, 20e-9, share=2) == pytest.approx(expected / 2)


def test_negative_delay_fails():
    run = {(0.02e-9, 1e-15): point(-5e-12)}
    with pytest.raises(tables.TableError, match="must be positive"):
        tables.build("positive_unate", [run], [0.02e-9], [1e-15], 1.2, 20e-9)


def test_missing_side_point_fails():
    with pytest.raises(tables.TableError, match="side state 1 has no point"):
        tables.build("positive_unate", [{(1.0, 2.0): point()}, {}], [1.0], [2.0], 1.2, 20e-9)


def test_bend_just_past_the_limit():
    index = [0.0, 1.0, 2.0]
    line = 1e-9
    assert tables.bends(index, [0.0, line * 1.0530, 2e-9]) == [1]
    assert tables.bends(index, [0.0, line * 1.0520, 2e-9]) == []
    assert tables.bends(index, [0.0, line * 0.950, 2e-9]) == [1]
    assert tables.bends(index, [0.0, line * 0.953, 2e-9]) == []


def test_small_bend_under_the_floor_is_ignored():
    assert tables.bends([0.0, 1.0, 2.0], [0.0, 10e-12 + 1.9e-12, 20e-12]) == []
    assert tables.bends([0.0, 1.0, 2.0], [0.0, 10e-12 + 2.1e-12, 20e-12]) == [1]


def test_refine_adds_at_most_two_points_per_index():
    made = tables.Tables([1.0, 2.0, 3.0, 4.0, 5.0], [1.0, 2.0, 3.0])
    bent = [0.0, 5.0, 5.1, 5.2, 10.0]
    made.rise = [[value * load for load in (1, 1.1, 1.2)] for value in bent]
    made.fall = made.rise
    slews, loads = tables.refine(made)
    assert slews == [1.5, 2.5]
    assert loads == []


# logs

def test_failed_measure_fails():
    log = "Error: measure  out_1  when(WHEN) : out of interval\n meas tran out_1 when v(y)=0.6 failed!\n"
    with pytest.raises(sim.SimulationError, match="run.log: a measurement failed"):
        sim.points(log, "x/run.log", [(1e-11, 1e-15)])


def test_garbled_point_line_fails():
    log = "point 0 " + " ".join(["1e-10"] * (len(sim.FIELDS) - 1)) + " oops\n"
    with pytest.raises(sim.SimulationError, match="cannot read"):
        sim.points(log, "x/run.log", [(1e-11, 1e-15)])


def test_missing_log_points_fail():
    with pytest.raises(sim.SimulationError, match="no result for 1 grid points"):
        sim.points("", "x/run.log", [(1e-11, 1e-15)])


def test_point_off_the_grid_fails():
    log = "point 3 " + " ".join(["1e-10"] * len(sim.FIELDS)) + "\n"
    with pytest.raises(sim.SimulationError, match="not on the grid"):
        sim.points(log, "x/run.log", [(1e-11, 1e-15)])


def test_leakage_state_count_fails():
    with pytest.raises(sim.SimulationError, match="4 leakage states expected, 1 found"):
        sim.states("state 0 1e-10\n", "x/run.log", 4)


def test_run_without_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(sim.SimulationError, match="ngspice is not installed"):
        sim.run("* empty\n.end\n", tmp_path / "run")


def test_netlist_without_the_cell_fails(tmp_path):
    netlist = tmp_path / "other.spice"
    netlist.write_text(".subckt other A Y VDD VSS\n.ends\n")
    with pytest.raises(sim.SimulationError, match="no subcircuit afkeep_inv_1"):
        sim.ports(netlist, "afkeep_inv_1")


def test_ramp_spans_the_whole_swing():
    assert sim.ramp(60e-12) == pytest.approx(100e-12)


# Liberty

def test_tables_read_back():
    made = tables.build("positive_unate", [{(0.02e-9, 1e-15): point(), (0.02e-9, 4e-15): point(150e-12)}],
                        [0.02e-9], [1e-15, 4e-15], 1.2, 20e-9)
    arc = logic.Arc("A", "Y", "positive_unate", [{}])
    text = liberty.library(liberty.header("test", TT, 0.02e-9, "a test"),
                           [liberty.cell("buf", 1.0, {"Y": "A"}, ["A"], {"A": (1e-15, 1e-15)}, [(arc, made)],
                                         [("A", 1e-9)])])
    slews, loads, rows = liberty.values(liberty.timing(text, "buf", "Y", "A", "t.lib"), "cell_rise", "t.lib")
    assert (slews, loads, rows) == ([0.02], [0.001, 0.004], [[0.1, 0.15]])
    assert text.startswith("/* generated by afkeep.char")


def test_garbled_liberty_table_fails():
    body = 'cell_rise (t) { index_1 ("0.1, 0.2"); index_2 ("1"); values ("1.0"); }'
    with pytest.raises(liberty.LibertyError, match="1 rows for 2 slews"):
        liberty.values(body, "cell_rise", "t.lib")
    body = 'cell_rise (t) { index_1 ("0.1"); index_2 ("1"); values ("x1.0"); }'
    with pytest.raises(liberty.LibertyError, match="cannot read"):
        liberty.values(body, "cell_rise", "t.lib")
    with pytest.raises(liberty.LibertyError, match="no cell_fall table"):
        liberty.values(body, "cell_fall", "t.lib")


def test_missing_arc_fails():
    text = 'library (x) { cell (inv) { pin (Y) { direction : "output"; } } }'
    with pytest.raises(liberty.LibertyError, match="no arc from A to Y"):
        liberty.timing(text, "inv", "Y", "A", "t.lib")
    with pytest.raises(liberty.LibertyError, match="no cell buf"):
        liberty.timing(text, "buf", "Y", "A", "t.lib")


# the command

def test_unknown_cell_fails(capsys, tmp_path):
    assert characterise.main(["--lib", str(tmp_path / "lib"), "afkeep_nand9_1"]) == 1
    assert "unknown cell 'afkeep_nand9_1'" in capsys.readouterr().err
    assert not (tmp_path / "lib").exists()


def test_unknown_corner_fails(capsys, tmp_path):
    assert characterise.main(["--lib", str(tmp_path / "lib"), "--corners", "nocorner", "afkeep_inv_1"]) == 1
    assert "unknown corner nocorner" in capsys.readouterr().err


def test_corners_that_disagree_fail(tmp_path):
    first, second = tmp_path / "a.toml", tmp_path / "b.toml"
    first.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 27\n')
    second.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.1\ntemp = 27\n')
    with pytest.raises(characterise.CharacterisationError, match="b.toml: corner tt differs"):
        characterise.corners([first, second])
    assert characterise.corners([first, first])["tt"]["vdd"] == 1.2


def test_missing_netlist_fails_and_writes_nothing(capsys, tmp_path):
    code = characterise.main(["--netlists", str(tmp_path / "none"), "--out", str(tmp_path / "char"),
                              "--lib", str(tmp_path / "lib"), "--corners", "tt", "afkeep_inv_1"])
    assert code == 1
    assert "no extracted netlist" in capsys.readouterr().err
    assert not (tmp_path / "lib").exists()


def test_physical_cells_have_area_only():
    cell, area = characterise.described("afkeep_fill_2")
    assert cell is None and area == pytest.approx(2 * 0.48 * 5.46)


# the Verilog view

def test_specify_needs_the_typical_liberty(tmp_path):
    with pytest.raises(build.BuildError, match="the Verilog view takes its delays from it"):
        build.specify([cells.get("afkeep_inv_1")], tmp_path / "none.lib")


def test_specify_delays_come_from_the_table():
    text = (ROOT / "lib/afkeep_tt.lib").read_text()
    delays = build.specify([cells.get("afkeep_inv_1")], ROOT / "lib/afkeep_tt.lib")
    body = liberty.timing(text, "afkeep_inv_1", "Y", "A", "lib")
    slews, loads, rows = liberty.values(body, "cell_rise", "lib")
    assert delays["afkeep_inv_1"][0][:3] == ("A", "Y", rows[slews.index(0.15)][loads.index(0.01)])


def test_edge_that_does_not_settle_fails():
    run = {(0.02e-9, 1e-15): point(5e-9)}
    with pytest.raises(tables.TableError, match="does not settle"):
        tables.build("positive_unate", [run], [0.02e-9], [1e-15], 1.2, 8e-9)


def test_dual_rail_xor_arcs_split_by_side_state():
    xor = logic.Cell("xor", ["A", "A_N", "B", "B_N"], {"Y": "(A & B_N) | (A_N & B)"}, {"A": "A_N", "B": "B_N"})
    arcs = {(arc.related, arc.when): arc.sense for arc in xor.arcs()}
    assert arcs["A", "!B&B_N"] == "positive_unate"
    assert arcs["A", "B&!B_N"] == "negative_unate"
    assert arcs["B_N", "A&!A_N"] == "positive_unate"
    assert len(arcs) == 8


def test_conditional_arc_is_found_by_its_condition():
    made = tables.build("positive_unate", [{(0.02e-9, 1e-15): point()}], [0.02e-9], [1e-15], 1.2, 20e-9)
    rising = logic.Arc("A", "Y", "positive_unate", [{"B": 0}], "!B")
    falling = logic.Arc("A", "Y", "negative_unate", [{"B": 1}], "B")
    text = liberty.library(liberty.header("test", TT, 0.02e-9, "a test"),
                           [liberty.cell("xor", 1.0, {"Y": "(A^B)"}, ["A", "B"],
                                         {"A": (1e-15, 1e-15), "B": (1e-15, 1e-15)},
                                         [(rising, made), (falling, made)], [("A", 1e-9)])])
    assert "negative_unate" in liberty.timing(text, "xor", "Y", "A", "t.lib", "B")
    assert "positive_unate" in liberty.timing(text, "xor", "Y", "A", "t.lib", "!B")
    with pytest.raises(liberty.LibertyError, match="no arc from A to Y when A"):
        liberty.timing(text, "xor", "Y", "A", "t.lib", "A")


def test_conditional_specify_path():
    from afkeep.views import verilog
    text = verilog.module(cells.get("afkeep_inv_1"), [("A", "Y", 0.1, 0.2, "B&!B_N")])
    assert "    if ((B) && (!B_N)) (A => Y) = (0.1000, 0.2000);" in text


def test_second_rail_of_an_xor_reuses_the_first_rails_run():
    xor = logic.Cell("xor", ["A", "A_N", "B", "B_N"], {"Y": "(A & B_N) | (A_N & B)"}, {"A": "A_N", "B": "B_N"})
    found = {characterise.event_name(key): [characterise.arc_name(arc) for arc in arcs]
             for key, arcs in characterise.events(xor, xor.arcs()).items()}
    assert found == {"A_B0_B_N1": ["A_Y_when_B0_B_N1", "A_N_Y_when_B0_B_N1"],
                     "A_B1_B_N0": ["A_Y_when_B1_B_N0", "A_N_Y_when_B1_B_N0"],
                     "B_A0_A_N1": ["B_Y_when_A0_A_N1", "B_N_Y_when_A0_A_N1"],
                     "B_A1_A_N0": ["B_Y_when_A1_A_N0", "B_N_Y_when_A1_A_N0"]}
    dual = {characterise.event_name(key): [arc.related for arc in arcs]
            for key, arcs in characterise.events(DUAL, DUAL.arcs()).items()}
    assert dual == {"A_B1_B_N0": ["A", "A_N"], "B_A1_A_N0": ["B", "B_N"]}


def test_swapped_run_trades_edges_and_sources():
    sample = point(100e-12, 200e-12, charge_1=-1e-15, charge_2=-2e-15, pin_1=-3e-15, pin_2=4e-15,
                   partner_1=5e-15, partner_2=-6e-15)
    turned = characterise.swapped({(1.0, 2.0): sample})[1.0, 2.0]
    assert (turned["delay_1"], turned["delay_2"]) == (200e-12, 100e-12)
    assert (turned["charge_1"], turned["charge_2"]) == (-2e-15, -1e-15)
    sources = (turned["pin_1"], turned["pin_2"], turned["partner_1"], turned["partner_2"])
    assert sources == (-6e-15, 5e-15, 4e-15, -3e-15)
    assert sorted(turned) == sorted(sim.FIELDS)


# one run for each event

XOR2 = logic.Cell("afkeep_xor2dr_1", ["A", "A_N", "B", "B_N"],
                  {"Y": "A & B_N | A_N & B", "Y_N": "A & B | A_N & B_N"}, {"A": "A_N", "B": "B_N"})
PG = logic.Cell("afkeep_pg_1", ["A", "A_N", "B", "B_N"],
                {"G": "A & B", "G_N": "A_N | B_N", "P": "A & B_N | A_N & B", "P_N": "A & B | A_N & B_N"},
                {"A": "A_N", "B": "B_N"})


def test_each_event_of_a_two_output_xor_gives_four_arcs():
    grouped = characterise.events(XOR2, XOR2.arcs())
    assert len(XOR2.arcs()) == 16 and len(grouped) == 4
    arcs = grouped["A", (("B", 0), ("B_N", 1))]
    assert sorted((arc.related, arc.output, arc.sense) for arc in arcs) == [
        ("A", "Y", "positive_unate"), ("A", "Y_N", "negative_unate"),
        ("A_N", "Y", "negative_unate"), ("A_N", "Y_N", "positive_unate")]
    assert characterise.moves(XOR2, ("A", (("B", 0), ("B_N", 1)))) == {"Y": "rise", "Y_N": "fall"}
    assert characterise.moves(XOR2, ("A", (("B", 1), ("B_N", 0)))) == {"Y": "fall", "Y_N": "rise"}


def test_pg_cell_needs_four_events():
    grouped = characterise.events(PG, PG.arcs())
    assert len(grouped) == 4
    assert {arc.output for arc in grouped["A", (("B", 1), ("B_N", 0))]} == {"G", "G_N", "P", "P_N"}
    assert {arc.output for arc in grouped["A", (("B", 0), ("B_N", 1))]} == {"P", "P_N"}
    assert characterise.moves(PG, ("A", (("B", 1), ("B_N", 0)))) == {"G": "rise", "G_N": "fall", "P": "fall",
                                                                    "P_N": "rise"}


def edge_values(output, number):
    """Made-up delays that tell the output and the edge apart: Y 100 and 200 ps, Y_N 300 and 400 ps."""
    return {"Y": (100e-12, 200e-12), "Y_N": (300e-12, 400e-12)}.get(output, (150e-12, 250e-12))[number - 1]


def fake_simulator(monkeypatch, decks, charge=(-30e-15, -20e-15), bend=None):
    """Event decks that record their event, and logs with edge_values for every output that an event moves,
    with the first edge of the output bend 50 ps later at the middle slew; the leakage run gives 1 nW in each
    state."""
    def event_deck(cell, pin, side, moves, corner, netlist, grid):
        decks.append((pin, side, moves, list(grid)))
        return ("event", list(grid), dict(moves))

    def run(deck, folder):
        if isinstance(deck, str):
            return "".join(f"state {number} 1e-9\n" for number in range(deck.count("\nop\n")))
        _, grid, moves = deck
        lines = []
        for number, (slew, _) in enumerate(grid):
            lines.append(f"point {number} {charge[0]} {charge[1]} 0 0 -2e-15 2e-15 2e-15 -2e-15")
            for output in moves:
                first = edge_values(output, 1) + (50e-12 if output == bend and slew == characterise.SLEWS[2] else 0)
                lines.append(f"edge {number} {output} {first} 5e-11 {edge_values(output, 2)} 6e-11")
        return "\n".join(lines) + "\n"

    monkeypatch.setattr(characterise.sim, "event_deck", event_deck)
    monkeypatch.setattr(characterise.sim, "run", run)


def made_arcs(cell, tmp_path, monkeypatch, decks, bend=None):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(f".subckt {cell.name} {' '.join(cell.inputs + list(cell.outputs))} VDD VSS\n.ends\n")
    fake_simulator(monkeypatch, decks, bend=bend)
    found, _, _ = characterise.simulate(cell, TT, netlist, tmp_path / "char", 1)
    return {characterise.arc_name(arc): made for arc, made, _ in found}


def test_two_output_event_gives_one_run_and_both_arcs(tmp_path, monkeypatch):
    decks = []
    made = made_arcs(XOR2, tmp_path, monkeypatch, decks)
    assert len(decks) == 4 and len(made) == 16
    pin, side, moves, grid = decks[0]
    assert (pin, side, moves) == ("A", {"B": 0, "B_N": 1}, {"Y": "rise", "Y_N": "fall"})
    assert len(grid) == len(characterise.SLEWS) * len(characterise.LOADS)
    assert made["A_Y_when_B0_B_N1"].rise[0][0] == 100e-12 and made["A_Y_when_B0_B_N1"].fall[0][0] == 200e-12
    assert made["A_Y_N_when_B0_B_N1"].fall[0][0] == 300e-12 and made["A_Y_N_when_B0_B_N1"].rise[0][0] == 400e-12


def test_mirrored_arc_of_a_multi_output_run_swaps_its_edges(tmp_path, monkeypatch):
    decks = []
    made = made_arcs(DUAL, tmp_path, monkeypatch, decks)
    assert [(pin, side) for pin, side, _, _ in decks] == [("A", {"B": 1, "B_N": 0}), ("B", {"A": 1, "A_N": 0})]
    # A rising gives Y 100 ps up and Y_N 300 ps down; A_N rising is the event's second edge, Y_N 400 ps up
    assert made["A_Y"].rise[0][0] == 100e-12 and made["A_Y"].fall[0][0] == 200e-12
    assert made["A_N_Y_N"].rise[0][0] == 400e-12 and made["A_N_Y_N"].fall[0][0] == 300e-12


def test_refined_points_of_one_arc_are_run_once_for_its_event(tmp_path, monkeypatch):
    decks = []
    made = made_arcs(DUAL, tmp_path, monkeypatch, decks, bend="Y")
    assert [(pin, len(grid)) for pin, _, _, grid in decks] == [("A", 25), ("B", 25), ("A", 10), ("B", 10)]
    added = sorted(set(made["A_Y"].slews) - set(characterise.SLEWS))
    assert len(added) == 2 and sorted({slew for slew, _ in decks[2][3]}) == added
    assert made["A_N_Y_N"].slews == characterise.SLEWS


def test_energy_is_shared_between_two_arcs_of_one_pin(tmp_path, monkeypatch):
    made = made_arcs(XOR2, tmp_path, monkeypatch, [])
    load = characterise.LOADS[2]
    # 1.2 V * 30 fC on A's rise, less Y's load rising, in two halves for A to Y and A to Y_N
    half = (36e-15 - load * 1.44) / 2
    assert made["A_Y_when_B0_B_N1"].rise_energy[0][2] == pytest.approx(half)
    assert made["A_Y_N_when_B0_B_N1"].fall_energy[0][2] == pytest.approx(half)
    # A_N rising is the event's second edge, 1.2 V * 20 fC less Y_N's load, shared by A_N's two arcs
    assert made["A_N_Y_N_when_B0_B_N1"].rise_energy[0][2] == pytest.approx((24e-15 - load * 1.44) / 2)


def test_energy_is_not_shared_between_arcs_of_different_pins(tmp_path, monkeypatch):
    made = made_arcs(DUAL, tmp_path, monkeypatch, [])
    load = characterise.LOADS[2]
    assert made["A_Y"].rise_energy[0][2] == pytest.approx(36e-15 - load * 1.44)
    assert made["A_N_Y_N"].rise_energy[0][2] == pytest.approx(24e-15 - load * 1.44)
    share = characterise.sharing(DUAL, characterise.events(DUAL, DUAL.arcs()), DUAL.arcs()[0], DUAL.arcs()[0].sides[0])
    assert share == tables.Sharing((1, 1), 1)


def test_sharing_of_an_xor_counts_both_rising_loads():
    arcs = XOR2.arcs()
    first = next(arc for arc in arcs if characterise.arc_name(arc) == "A_Y_when_B0_B_N1")
    grouped = characterise.events(XOR2, arcs)
    assert characterise.sharing(XOR2, grouped, first, first.sides[0]) == tables.Sharing((1, 1), 2)
    inverter = logic.Cell("inv", ["A"], {"Y": "!A"})
    (arc,) = inverter.arcs()
    grouped = characterise.events(inverter, [arc])
    assert characterise.sharing(inverter, grouped, arc, {}) == tables.alone("negative_unate") == tables.Sharing((0, 1))


def test_sharing_for_each_side_state_must_match_the_runs():
    run = {(0.02e-9, 1e-15): point()}
    with pytest.raises(tables.TableError, match="2 side states and 1 sharings"):
        tables.build("positive_unate", [run, run], [0.02e-9], [1e-15], 1.2, 20e-9, [tables.Sharing((1, 0))])


def event_log(outputs=("Y", "Y_N"), skip=None):
    lines = []
    for number in range(2):
        lines.append(f"point {number} -3e-14 -2e-14 0 0 -2e-15 2e-15 2e-15 -2e-15")
        for output in outputs:
            if (number, output) != skip:
                lines.append(f"edge {number} {output} 1e-10 5e-11 2e-10 6e-11")
    return "\n".join(lines) + "\n"


GRID = [(1e-11, 1e-15), (1e-11, 4e-15)]


def test_event_log_is_read_for_every_output():
    run = sim.events(event_log(), "x/run.log", GRID, ["Y", "Y_N"])
    assert run[GRID[1]]["delay_2 Y_N"] == 2e-10 and run[GRID[1]]["charge_1"] == -3e-14
    assert characterise.view(run, "Y_N")[GRID[0]]["delay_1"] == 1e-10


def test_event_log_missing_one_outputs_point_fails():
    with pytest.raises(sim.SimulationError, match="x/run.log: no result for Y_N at 1 grid points"):
        sim.events(event_log(skip=(1, "Y_N")), "x/run.log", GRID, ["Y", "Y_N"])


def test_event_log_missing_one_outputs_measure_fails():
    log = event_log().replace("edge 1 Y_N 1e-10 5e-11 2e-10 6e-11", "edge 1 Y_N 1e-10 5e-11 2e-10")
    with pytest.raises(sim.SimulationError, match="x/run.log: Y_N lacks a measure at point 1"):
        sim.events(log, "x/run.log", GRID, ["Y", "Y_N"])


def test_failed_measure_of_one_output_names_it():
    log = " meas tran slew_2_y_n trig v(y_n) val=0.24 td=6e-09 rise=1 targ v(y_n) val=0.96 failed!\n" + event_log()
    with pytest.raises(sim.SimulationError, match="x/run.log: a measurement of Y_N failed"):
        sim.events(log, "x/run.log", GRID, ["Y", "Y_N"])


@pytest.mark.parametrize("line, message", [("edge 0 Y_N 1e-10 5e-11 2e-10 6e-11q", "cannot read"),
                                           ("edge 0 Z 1e-10 5e-11 2e-10 6e-11", "cannot read"),
                                           ("point 0 -3e-14 -2e-14 0 0", "cannot read"),
                                           ("edge 7 Y 1e-10 5e-11 2e-10 6e-11", "point 7 is not on the grid")])
def test_garbled_event_line_fails(line, message):
    with pytest.raises(sim.SimulationError, match=message):
        sim.events(event_log() + line + "\n", "x/run.log", GRID, ["Y", "Y_N"])


def test_event_deck_loads_every_output_and_measures_those_that_move(tmp_path):
    netlist = tmp_path / "and2.spice"
    netlist.write_text(".subckt afkeep_and2dr_1 A A_N B B_N Y Y_N VDD VSS\n.ends\n")
    deck = sim.event_deck(DUAL, "A", {"B": 1, "B_N": 0}, {"Y": "rise"}, TT, netlist, [(60e-12, 4e-15)])
    turn = sim.START + sim.EVENT_WINDOW
    assert "cload_y y 0 {load}" in deck and "cload_y_n y_n 0 {load}" in deck
    assert f"vpartner a_n 0 pwl(0 1.2 1e-09 1.2 {{1e-09+ramp}} 0 {turn:g} 0 {{{turn:g}+ramp}} 1.2)" in deck
    assert f"meas tran out_2_y when v(y)=0.6 td={turn:g} fall=1" in deck
    assert "v(y_n)" not in deck.split(".control")[1]
    assert f"tran 1p {turn + sim.EVENT_WINDOW:g} 0 2e-12" in deck
    assert "echo edge 0 Y $&delay_1_y $&slew_1_y $&delay_2_y $&slew_2_y" in deck


# templates and limits

def grid_tables(slews, loads, sense="positive_unate"):
    run = {(slew, load): point() for slew in slews for load in loads}
    return tables.build(sense, [run], slews, loads, 1.2, 20e-9)


def template_counts(text):
    """{template name: (index_1 count, index_2 count)} of every table template in a Liberty text."""
    found = {}
    for kind in ("lu_table_template", "power_lut_template"):
        for name, body in liberty.blocks(text, kind, "t.lib"):
            counts = [len(re.search(rf'{index}\s*\(\s*"([^"]*)"', body).group(1).split(","))
                      for index in ("index_1", "index_2")]
            found[name] = tuple(counts)
    return found


def test_each_refined_grid_gets_its_own_template():
    coarse = grid_tables([0.02e-9, 0.06e-9, 0.15e-9], [1e-15, 4e-15])
    refined = grid_tables([0.02e-9, 0.04e-9, 0.06e-9, 0.15e-9], [1e-15, 2.5e-15, 4e-15])
    again = grid_tables([0.02e-9, 0.06e-9, 0.15e-9], [1e-15, 4e-15])
    arcs = [(logic.Arc(pin, "Y", "positive_unate", [{}]), made) for pin, made in zip("ABC", (coarse, refined, again))]
    group = liberty.cell("and3", 1.0, {"Y": "((A&B)&C)"}, ["A", "B", "C"],
                         {pin: (1e-15, 1e-15) for pin in "ABC"}, arcs, [("A", 1e-9)])
    text = liberty.library(liberty.header("test", TT, 0.15e-9, "a test"), [group])
    counts = template_counts(text)
    assert counts == {"delay_3x2_s20_60_150_l1_4": (3, 2), "energy_3x2_s20_60_150_l1_4": (3, 2),
                      "delay_4x3_s20_40_60_150_l1_2p5_4": (4, 3), "energy_4x3_s20_40_60_150_l1_2p5_4": (4, 3)}
    used = list(re.finditer(r"\b(cell_rise|cell_fall|rise_transition|fall_transition|rise_power|fall_power) "
                            r"\((\w+)\) \{", text))
    assert len(used) == 18
    for match in used:
        kind, name = match.groups()
        slews, loads, rows = liberty.values(text[match.start():], kind, "t.lib")
        assert counts[name] == (len(slews), len(loads))
    assert {match.group(2) for match in used} == set(counts)


def test_max_capacitance_is_the_last_load():
    made = grid_tables([0.02e-9], [1e-15, 60e-15])
    group = liberty.cell("buf", 1.0, {"Y": "A"}, ["A"], {"A": (1e-15, 1e-15)},
                         [(logic.Arc("A", "Y", "positive_unate", [{}]), made)], [("!A", 1e-9), ("A", 1e-9)])
    pins = dict(liberty.blocks("\n".join(group.lines), "pin", "t.lib"))
    assert "max_capacitance : 0.06;" in pins["Y"]
    assert "max_capacitance" not in pins["A"]


@pytest.mark.parametrize("order", [1, -1])
def test_max_capacitance_takes_the_smaller_last_load_either_way_round(order):
    arcs = [(logic.Arc("A", "Y", "positive_unate", [{}]), grid_tables([0.02e-9], [1e-15, 60e-15])),
            (logic.Arc("B", "Y", "positive_unate", [{}]), grid_tables([0.02e-9], [1e-15, 50e-15]))][::order]
    group = liberty.cell("and2", 1.0, {"Y": "(A&B)"}, ["A", "B"], {"A": (1e-15, 1e-15), "B": (1e-15, 1e-15)},
                         arcs, [("A", 1e-9)])
    assert "      max_capacitance : 0.05;" in group.lines


def test_output_without_an_arc_fails():
    with pytest.raises(liberty.LibertyError, match="tie: output Y has no arc"):
        liberty.cell("tie", 1.0, {"Y": "A"}, ["A"], {"A": (1e-15, 1e-15)}, [], [("A", 1e-9)])


# leakage

def test_spacer_is_every_input_low():
    assert logic.when(DUAL.spacer()) == "!A&!A_N&!B&!B_N"
    assert DUAL.spacer() not in DUAL.states()


def test_spacer_leakage_is_listed_but_not_in_the_mean():
    made = grid_tables([0.02e-9], [1e-15])
    group = liberty.cell("buf", 1.0, {"Y": "A"}, ["A"], {"A": (1e-15, 1e-15)},
                         [(logic.Arc("A", "Y", "positive_unate", [{}]), made)],
                         [("!A&A_N", 1e-9), ("A&!A_N", 3e-9)], ("!A&!A_N", 10e-9))
    text = "\n".join(group.lines)
    assert "cell_leakage_power : 2;" in text
    assert re.findall(r'value : ([\d.]+);\s*when : "([^"]*)"', text) == [("1", "!A&A_N"), ("3", "A&!A_N"),
                                                                       ("10", "!A&!A_N")]


def test_leakage_deck_holds_each_state_in_turn(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt afkeep_and2dr_1 A A_N B B_N Y Y_N VDD VSS\n.ends\n")
    deck = sim.leakage_deck(DUAL, TT, netlist, DUAL.states() + [DUAL.spacer()])
    control = deck.split(".control")[1]
    assert control.count("op\n") == 5 and "echo state 4 $&power" in control
    last = control.split("echo state 3")[1]
    assert [line for line in last.splitlines() if line.startswith("alter")] == [
        f"alter vin_{pin} dc = 0" for pin in ("a", "a_n", "b", "b_n")]
    assert "let power = -1.2 * (i(vvdd))" in last


# input capacitance

def charge_run(pin_1=-2e-15, pin_2=2e-15, partner_1=0.0, partner_2=0.0):
    return {(characterise.SLEWS[1], characterise.LOADS[0]): point(pin_1=pin_1, pin_2=pin_2, partner_1=partner_1,
                                                                  partner_2=partner_2)}


@pytest.mark.parametrize("order", [1, -1])
def test_input_capacitance_takes_the_larger_charge_either_way_round(order):
    # A's own arc gives 2 fF rise and 3 fF fall, and the arc of A_N sees A as its partner at 4 fF and 1 fF
    runs = {"A": charge_run(-2.4e-15, 3.6e-15), "A_N": charge_run(-1.2e-15, 1.2e-15, 1.2e-15, -4.8e-15),
            "B": charge_run(-1.2e-15, 1.2e-15, 1.2e-15, -1.2e-15),
            "B_N": charge_run(-1.2e-15, 1.2e-15, 1.2e-15, -1.2e-15)}
    found = [(arc, None, [runs[arc.related]]) for arc in DUAL.arcs()][::order]
    caps = characterise.capacitances(DUAL, found, 1.2)
    assert caps["A"] == pytest.approx((4e-15, 3e-15))
    assert caps["A_N"] == pytest.approx((1e-15, 1e-15))


def test_input_without_charge_fails():
    inverter = logic.Cell("inv", ["A"], {"Y": "!A"})
    (arc,) = inverter.arcs()
    with pytest.raises(characterise.CharacterisationError, match="inv: no input charge measured on A"):
        characterise.capacitances(inverter, [(arc, None, [charge_run(pin_2=0.0)])], 1.2)


@pytest.mark.parametrize("order", [1, -1])
def test_pin_charge_takes_the_larger_side_state_either_way_round(order):
    runs = [charge_run(-1.2e-15, 6e-15), charge_run(-3.6e-15, 2.4e-15)][::order]
    related, partner = tables.pin_charge(runs, 1.2, characterise.SLEWS[1], characterise.LOADS[0])
    assert related == pytest.approx((3e-15, 5e-15))


# the kit

def fake_kit(root):
    (root / sim.SPICE_FOLDER / "models").mkdir(parents=True)
    (root / sim.SPICE_FOLDER / "osdi").mkdir()
    (root / sim.SPICE_FOLDER / "osdi/psp103.osdi").write_text("")
    return root


def test_decks_take_the_kit_from_pdk_root(tmp_path, monkeypatch):
    kit = fake_kit(tmp_path / "pdk")
    monkeypatch.setenv("PDK_ROOT", str(kit))
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    (bin_folder / "ngspice").write_text("#!/bin/sh\nexit 0\n")
    (bin_folder / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", str(bin_folder))
    netlist = tmp_path / "inv.spice"
    netlist.write_text(".subckt afkeep_inv_1 A Y VDD VSS\n.ends\n")
    inverter = logic.Cell("afkeep_inv_1", ["A"], {"Y": "!A"})
    decks = [sim.leakage_deck(inverter, TT, netlist, inverter.states()),
             sim.arc_deck(inverter, inverter.arcs()[0], {}, TT, netlist, [(20e-12, 1e-15)]),
             hand.deck("afkeep_inv_1", TT, netlist, {"A": 0}, "Y", 0.0, 0.6)]
    for deck in decks:
        includes = [line for line in deck.splitlines() if line.startswith((".lib", ".include /"))]
        assert len(includes) == 7
        assert all(f" {kit}/{sim.SPICE_FOLDER}/models/" in line for line in includes)
    sim.run(decks[0], tmp_path / "run")
    first = (tmp_path / "run/.spiceinit").read_text().splitlines()[0]
    assert first == f"osdi '{kit}/{sim.SPICE_FOLDER}/osdi/psp103.osdi'"


def test_default_kit_is_opt_pdk(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert sim.osdi() == Path("/opt/pdk", sim.SPICE_FOLDER, "osdi/psp103.osdi")


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(sim.SimulationError, match="nokit/ihp-sg13g2/libs.tech/ngspice/models: not found"):
        sim.run("* empty\n.end\n", tmp_path / "run")
    assert not (tmp_path / "run").exists()


# the hand calculation

def currents_log(values):
    return "".join(f"current {number} {value}\n" for number, value in enumerate(values)) + "ngspice done\n"


def test_step_delay_arithmetic():
    # steps of 0.1 V into 60 fF at mean currents of 200, 200, 150, 100, 100 and 100 uA:
    # 30 + 30 + 40 + 60 + 60 + 60 ps
    drive = hand.currents(currents_log(["2e-4", "-2e-4", "2e-4", "1e-4", "1e-4", "1e-4", "1e-4"]), "x/run.log")
    assert hand.delay(drive, 60e-15, 0.6) == pytest.approx(280e-12)


def test_zero_current_names_the_step():
    log = currents_log(["2e-4", "2e-4", "2e-4", "0", "1e-4", "1e-4", "1e-4"])
    with pytest.raises(sim.SimulationError, match="x/run.log: drive current 3 of 0 to 6 is zero"):
        hand.currents(log, "x/run.log")


def test_missing_current_fails():
    log = currents_log(["2e-4", "2e-4", "2e-4", "1e-4", "1e-4", "1e-4"])
    with pytest.raises(sim.SimulationError, match=r"7 drive currents expected, 6 found \(no current 6\)"):
        hand.currents(log, "x/run.log")


def test_garbled_current_fails():
    log = currents_log(["2e-4", "2e-4", "2e-4", "1e-4x", "1e-4", "1e-4", "1e-4"])
    with pytest.raises(sim.SimulationError, match="cannot read 'current 3 1e-4x'"):
        hand.currents(log, "x/run.log")


def test_wire_capacitance_of_a_missing_net_fails(tmp_path):
    netlist = tmp_path / "inv.spice"
    netlist.write_text(".subckt inv A Y VDD VSS\nCw0 A VDD 1e-16\nCw1 A Y 2e-16\n.ends\n")
    assert hand.wire_capacitance(netlist, "Y") == pytest.approx(2e-16)
    with pytest.raises(sim.SimulationError, match="no capacitor on Z"):
        hand.wire_capacitance(netlist, "Z")


@pytest.mark.parametrize("line", ["Cw1 A Y 2e-16q", "Cw1 A Y"])
def test_garbled_capacitor_fails(tmp_path, line):
    netlist = tmp_path / "inv.spice"
    netlist.write_text(f".subckt inv A Y VDD VSS\n{line}\n.ends\n")
    with pytest.raises(sim.SimulationError, match="cannot read"):
        hand.wire_capacitance(netlist, "Y")


def test_hand_check_of_a_missing_netlist_writes_nothing(capsys, tmp_path):
    out = tmp_path / "record.md"
    code = hand.main(["--netlist", str(tmp_path / "none.spice"), "--lib", str(ROOT / "lib/afkeep_tt.lib"),
                      "--out", str(out), "--work", str(tmp_path / "work")])
    assert code == 1
    assert "none.spice" in capsys.readouterr().err
    assert not out.exists()


# the spacer leakage against a separate operating point

SPACER_CELL = "afkeep_and2dr_1"


def extracted(tmp_path_factory, name, purpose):
    """One cell, built and extracted in a temporary folder through a configuration of its own, so that nothing
    is written into the project's build folder."""
    missing = [tool for tool in ("signoff", "ngspice") if shutil.which(tool) is None]
    if missing:
        pytest.fail(f"the {purpose} needs {' and '.join(missing)} on PATH")
    folder = tmp_path_factory.mktemp(name)
    subprocess.run([sys.executable, "-m", "afkeep.build", "--out", str(folder / "views"), name], cwd=ROOT,
                   check=True, capture_output=True)
    config = folder / "extract.toml"
    config.write_text(f'include = ["{ROOT}/signoff/afkeep.limits.toml"]\n[library]\ncells = ["{name}"]\n'
                      f'layout = "{folder}/views/gds/{{cell}}.gds"\n'
                      f'schematic = "{folder}/views/cells/{{cell}}.spice"\n')
    result = subprocess.run(["signoff", "extract", str(config), name, "--to", str(folder / "extracted"),
                             "--out", str(folder / "logs")], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder / "extracted" / f"{name}.spice"


@pytest.fixture(scope="module")
def spacer_netlist(tmp_path_factory):
    return extracted(tmp_path_factory, SPACER_CELL, "spacer comparison")


def test_spacer_leakage_against_an_operating_point(spacer_netlist, tmp_path):
    text = (ROOT / "lib/afkeep_tt.lib").read_text()
    body = dict(liberty.blocks(text, "cell", "afkeep_tt.lib"))[SPACER_CELL]
    listed = dict((when, float(value)) for value, when in
                  re.findall(r'leakage_power \(\) \{\s*value : (\S+);\s*when : "([^"]*)"', body))
    assert "!A&!A_N&!B&!B_N" in listed, f"lib/afkeep_tt.lib lists no spacer leakage for {SPACER_CELL}"
    tabled = listed["!A&!A_N&!B&!B_N"] * 1e-9

    ports = re.search(rf"^\.subckt {SPACER_CELL} (.*)$", spacer_netlist.read_text(), re.M).group(1).split()
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice")
    inputs = [port for port in ports if port in ("A", "A_N", "B", "B_N")]
    assert len(inputs) == 4
    deck = [f"* {SPACER_CELL} with every input low", f".lib {models}/models/cornerMOSlv.lib mos_tt", ".temp 27",
            f'.include "{spacer_netlist}"', f"x1 {' '.join(ports)} {SPACER_CELL}", "vsupply VDD 0 1.2",
            "vground VSS 0 0", *(f"v{port} {port} 0 0" for port in inputs),
            ".control", "op", "print i(vsupply)", ".endc", ".end"]
    (tmp_path / "spacer.sp").write_text("\n".join(deck) + "\n")
    (tmp_path / ".spiceinit").write_text(f"osdi '{models}/osdi/psp103.osdi'\nset num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", "spacer.sp"], cwd=tmp_path, capture_output=True, text=True)
    found = re.search(r"^i\(vsupply\)\s*=\s*(\S+)", result.stdout, re.M)
    assert result.returncode == 0 and found, result.stdout + result.stderr
    simulated = -1.2 * float(found.group(1))

    assert simulated > 0
    assert max(simulated, tabled) / min(simulated, tabled) <= 1.35


# the leading edge of the pulse against a separate simulation

PULSE_CELL = "afkeep_pulse_1"
# the table's fastest input (ns) into 4 fF (pF)
PULSE_SLEW, PULSE_LOAD = 0.02, 0.004


@pytest.fixture(scope="module")
def pulse_netlist(tmp_path_factory):
    return extracted(tmp_path_factory, PULSE_CELL, "pulse comparison")


def pulse_rise(netlist, folder):
    """The 50 % delay of Y after a fast rise of A into the load of the point, with VPW at VDD as in a pipeline."""
    ports = re.search(rf"^\.subckt {PULSE_CELL} (.*)$", netlist.read_text(), re.M | re.I).group(1).split()
    assert sorted(ports) == ["A", "VDD", "VPW", "VSS", "Y"], f"{netlist}: ports {' '.join(ports)}"
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice")
    # 20 % to 80 % of a straight ramp of 33.3 ps takes the table's 20 ps
    ramp = PULSE_SLEW * 1e-9 / 0.6
    deck = [f"* {PULSE_CELL} leading edge at tt", f".lib {models}/models/cornerMOSlv.lib mos_tt", ".temp 27",
            f'.include "{netlist}"', f"x1 {' '.join(ports)} {PULSE_CELL}", "vsupply VDD 0 1.2", "vground VSS 0 0",
            "vbias VPW 0 1.2", f"vstep A 0 pwl(0 0 200p 0 {200e-12 + ramp:.4g} 1.2)", f"cout Y 0 {PULSE_LOAD}p",
            ".control", "tran 0.5p 1.2n 0 1p", "meas tran half_in when v(A)=0.6 rise=1",
            "meas tran half_out when v(Y)=0.6 rise=1", "let delay = half_out - half_in", "print delay",
            ".endc", ".end"]
    (folder / "rise.sp").write_text("\n".join(deck) + "\n")
    (folder / ".spiceinit").write_text(f"osdi '{models}/osdi/psp103.osdi'\nset num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", "rise.sp"], cwd=folder, capture_output=True, text=True)
    found = re.search(r"^delay\s*=\s*(\S+)", result.stdout, re.M)
    log = result.stdout + result.stderr
    assert result.returncode == 0 and found and "failed" not in log, log
    return float(found.group(1))


def test_pulse_rise_against_a_separate_simulation(pulse_netlist, tmp_path):
    text = (ROOT / "lib/afkeep_tt.lib").read_text()
    listed = [name for name, _ in liberty.blocks(text, "cell", "afkeep_tt.lib")]
    assert PULSE_CELL in listed, f"lib/afkeep_tt.lib has no {PULSE_CELL}"
    body = liberty.timing(text, PULSE_CELL, "Y", "A", "afkeep_tt.lib")
    slews, loads, rows = liberty.values(body, "cell_rise", "afkeep_tt.lib")
    tabled = rows[slews.index(PULSE_SLEW)][loads.index(PULSE_LOAD)] * 1e-9

    simulated = pulse_rise(pulse_netlist, tmp_path)
    assert simulated > 0
    assert abs(simulated - tabled) <= 0.05 * tabled, f"{simulated:.4g} s simulated against {tabled:.4g} s tabled"
