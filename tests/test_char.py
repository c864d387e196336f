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


def test_binate_arc_fails():
    with pytest.raises(logic.LogicError, match="A to Y is not unate"):
        logic.Cell("xor", ["A", "B"], {"Y": "A ^ B"}).arcs()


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
    assert tables.energy(sample, "rise", 1, 10e-15, 1.2, 20e-9) == pytest.approx(expected)
    assert tables.energy(sample, "fall", 1, 10e-15, 1.2, 20e-9) == pytest.approx(36e-15 - 24e-18)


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
    text = liberty.library(liberty.header("test", TT, [0.02e-9], [1e-15, 4e-15], "a test"),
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


# one delay against a hand calculation

@pytest.fixture(scope="module")
def inverter_netlist(tmp_path_factory):
    """The extracted netlist of afkeep_inv_1, as signoff extract writes it from the built layout; only the
    inverter's GDS is put into build/, where the configuration looks for it."""
    if shutil.which("signoff") is None or shutil.which("ngspice") is None:
        pytest.fail("the hand check needs signoff and ngspice on PATH")
    views = tmp_path_factory.mktemp("views")
    subprocess.run([sys.executable, "-m", "afkeep.build", "--out", str(views), "afkeep_inv_1"], cwd=ROOT, check=True)
    (ROOT / "build/gds").mkdir(parents=True, exist_ok=True)
    shutil.copy(views / "gds/afkeep_inv_1.gds", ROOT / "build/gds/afkeep_inv_1.gds")
    subprocess.run(["signoff", "extract", "signoff/afkeep.toml", "afkeep_inv_1"], cwd=ROOT, check=True,
                   capture_output=True)
    return ROOT / "build/extracted/afkeep_inv_1.spice"


@pytest.mark.parametrize("rising, table", [(True, "cell_rise"), (False, "cell_fall")])
def test_inverter_delay_against_hand_calculation(inverter_netlist, tmp_path, rising, table):
    # a 20 ps input into 60 fF; the hand figure leaves out the drain junctions and the ramp, so it is
    # expected 5 to 15 % below the table, and a swapped edge (20 % apart) or a factor of 2 falls outside
    text = (ROOT / "lib/afkeep_tt.lib").read_text()
    slews, loads, rows = liberty.values(liberty.timing(text, "afkeep_inv_1", "Y", "A", "lib"), table, "lib")
    tabled = rows[slews.index(0.02)][loads.index(0.06)] * 1e-9
    worked = hand.step_delay("afkeep_inv_1", TT, inverter_netlist, {"A": 0 if rising else 1}, "Y", rising,
                             60e-15, tmp_path)
    assert 0.8 <= worked / tabled <= 1.0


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
    text = liberty.library(liberty.header("test", TT, [0.02e-9], [1e-15], "a test"),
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
    found = characterise.mirrors(xor, xor.arcs())
    assert found == {"A_N_Y_when_B0_B_N1": "A_Y_when_B0_B_N1", "A_N_Y_when_B1_B_N0": "A_Y_when_B1_B_N0",
                     "B_N_Y_when_A0_A_N1": "B_Y_when_A0_A_N1", "B_N_Y_when_A1_A_N0": "B_Y_when_A1_A_N0"}
    assert characterise.mirrors(DUAL, DUAL.arcs()) == {}


def test_swapped_run_trades_edges_and_sources():
    sample = point(100e-12, 200e-12, charge_1=-1e-15, charge_2=-2e-15, pin_1=-3e-15, pin_2=4e-15,
                   partner_1=5e-15, partner_2=-6e-15)
    turned = characterise.swapped({(1.0, 2.0): sample})[1.0, 2.0]
    assert (turned["delay_1"], turned["delay_2"]) == (200e-12, 100e-12)
    assert (turned["charge_1"], turned["charge_2"]) == (-2e-15, -1e-15)
    sources = (turned["pin_1"], turned["pin_2"], turned["partner_1"], turned["partner_2"])
    assert sources == (-6e-15, 5e-15, 4e-15, -3e-15)
    assert sorted(turned) == sorted(sim.FIELDS)
