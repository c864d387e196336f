import dataclasses
import re

import pytest

from afkeep import build, cells
from afkeep.cells import pulse
from afkeep.char import characterise, liberty, logic, sim, tables
from afkeep.views import verilog

TT = {"name": "tt", "process": "tt", "vdd": 1.2, "temp": 27}
PULSE = "afkeep_pulse_1"
ARC = logic.Arc("A", "Y", "positive_unate", [{}])


def point(**changes):
    values = {name: 0.0 for name in sim.FIELDS}
    values.update(delay_1=180e-12, delay_2=190e-12, slew_1=50e-12, slew_2=60e-12, charge_1=-20e-15,
                  charge_2=-10e-15, pin_1=-3e-15, pin_2=3e-15)
    values.update(changes)
    return values


def made_up_tables(slews=(0.06e-9, 0.15e-9), loads=(4e-15, 10e-15)):
    run = {(slew, load): point() for slew in slews for load in loads}
    return tables.build("positive_unate", [run], list(slews), list(loads), 1.2, 8e-9)


def pulse_group(width=pulse.MIN_A_WIDTH, **changes):
    arguments = dict(notes=characterise.PULSE_NOTES, widths={"A": width}, bias={"VPW": characterise.BIAS["VPW"]},
                     dont_use=True)
    arguments.update(changes)
    return liberty.cell(PULSE, 39.3, {"Y": "A"}, ["A"], {"A": (2.6e-15, 2.7e-15), "VPW": (3.3e-15, 3.1e-15)},
                        [(ARC, made_up_tables())], [("!A", 0.2e-9), ("A", 0.3e-9)], **arguments)


def pulse_library(**changes):
    return liberty.library(liberty.header("test", TT, 1e-9, "a test"), [pulse_group(**changes)])


def pins(text):
    return dict(liberty.blocks(dict(liberty.blocks(text, "cell", "t.lib"))[PULSE], "pin", "t.lib"))


# the Liberty group

def test_min_pulse_width_is_in_the_library_time_unit():
    text = pulse_library()
    assert 'time_unit : "1ns";' in text
    found = re.findall(r"min_pulse_width_high : (\S+);", pins(text)["A"])
    assert [float(value) for value in found] == [pytest.approx(pulse.MIN_A_WIDTH / 1e-9)]
    assert "min_pulse_width_high : 0.18;" in pins(pulse_library(width=180e-12))["A"]


def test_min_pulse_width_only_on_a():
    text = pulse_library()
    assert text.count("min_pulse_width_high") == 1
    assert "min_pulse_width_high" not in pins(text)["VPW"]


def test_bias_pin_has_a_capacitance_and_no_timing():
    text = pulse_library()
    body = pins(text)["VPW"]
    assert "/* analog bias of the pulse width, 0.6 V to VDD, not a logic input */" in body
    assert 'direction : "input";' in body and "capacitance : 0.0032;" in body
    assert "timing" not in body and "function" not in body
    assert 'related_pin : "VPW"' not in text
    with pytest.raises(liberty.LibertyError, match="no arc from VPW to Y"):
        liberty.timing(text, PULSE, "Y", "VPW", "t.lib")


def test_pulse_group_states_how_the_fall_is_taken():
    body = dict(liberty.blocks(pulse_library(), "cell", "t.lib"))[PULSE]
    assert ("/* delays and slews are taken with VPW at 0 V and A high for 1.5 ns after its rise, so that the "
            "feedback node never ends the pulse first */") in body
    assert "dont_use : true;" in body
    assert 'function : "A";' in pins(pulse_library())["Y"]
    assert "max_capacitance : 0.01;" in pins(pulse_library())["Y"]


def test_pulse_tables_share_the_grid_template():
    text = pulse_library()
    assert text.count("lu_table_template (delay_2x2_s60_150_l4_10)") == 1
    assert text.count("cell_fall (delay_2x2_s60_150_l4_10)") == 1


@pytest.mark.parametrize("width", [0.0, -1e-12])
def test_width_that_is_not_positive_fails(width):
    with pytest.raises(liberty.LibertyError, match="must be positive"):
        pulse_group(width=width)


def test_least_positive_width_is_written():
    assert "min_pulse_width_high : 1e-06;" in "\n".join(pulse_group(width=1e-15).lines)


def test_width_on_a_pin_that_is_no_input_fails():
    with pytest.raises(liberty.LibertyError, match="min_pulse_width_high for B, which is no input"):
        pulse_group(widths={"B": 150e-12})


def test_bias_pin_that_is_also_a_logic_input_fails():
    with pytest.raises(liberty.LibertyError, match="bias pin A is also a logic input"):
        pulse_group(bias={"A": "a bias"})


# the characteriser's view of the cell

def test_vpw_is_the_bias_of_the_pulse_cell():
    assert characterise.bias_pins(cells.get(PULSE)) == ["VPW"]
    assert characterise.bias_pins(cells.get("afkeep_and2dr_1")) == []
    cell, _ = characterise.described(PULSE)
    assert cell.inputs == ["A"]
    (arc,) = cell.arcs()
    assert (arc.related, arc.output, arc.sense, arc.when) == ("A", "Y", "positive_unate", "")


def test_bias_pin_without_a_meaning_fails(monkeypatch):
    odd = dataclasses.replace(cells.get(PULSE), inputs=("A", "VPW", "VX"))
    monkeypatch.setitem(cells.CELLS, PULSE, odd)
    with pytest.raises(characterise.CharacterisationError, match="bias pin VX has no meaning"):
        characterise.described(PULSE)


def test_pulse_cell_with_a_negative_arc_fails(tmp_path):
    inverted = logic.Cell(PULSE, ["A"], {"Y": "!A"})
    with pytest.raises(characterise.CharacterisationError, match="exactly one positive arc"):
        characterise.simulate_pulse(inverted, ["VPW"], TT, tmp_path / "none.spice", tmp_path, 1)
    assert not list(tmp_path.iterdir())


def test_merged_point_takes_edges_at_zero_bias_and_charges_at_the_working_bias():
    held = point(delay_1=100e-12, delay_2=110e-12, slew_1=30e-12, slew_2=40e-12, charge_1=-1e-15, pin_1=-1e-15)
    working = point(delay_1=0.0, delay_2=0.0, slew_1=0.0, slew_2=0.0, charge_1=-9e-15, pin_1=-2e-15)
    both = characterise.merged(held, working)
    assert [both[name] for name in ("delay_1", "delay_2", "slew_1", "slew_2")] == [100e-12, 110e-12, 30e-12, 40e-12]
    assert (both["charge_1"], both["pin_1"]) == (-9e-15, -2e-15)
    assert sorted(both) == sorted(sim.FIELDS)


@pytest.mark.parametrize("order", [1, -1])
def test_bias_capacitance_takes_the_larger_state_either_way_round(order):
    # A low gives 3 fF rising and 2 fF falling, A high 1 fF and 4 fF
    states = [(-3.6e-15, 2.4e-15), (-1.2e-15, 4.8e-15)][::order]
    found = characterise.bias_capacitances(PULSE, {"VPW": states}, 1.2)
    assert found["VPW"] == pytest.approx((3e-15, 4e-15))


def test_bias_without_charge_fails():
    with pytest.raises(characterise.CharacterisationError, match="no charge measured on the bias pin VPW"):
        characterise.bias_capacitances(PULSE, {"VPW": [(-3.6e-15, 0.0), (-1.2e-15, -1e-18)]}, 1.2)
    found = characterise.bias_capacitances(PULSE, {"VPW": [(-3.6e-15, 1.2e-21), (-1.2e-15, -1e-18)]}, 1.2)
    assert found["VPW"][1] == pytest.approx(1e-21)


# decks and logs

def netlist(tmp_path):
    path = tmp_path / "pulse.spice"
    path.write_text(f".subckt {PULSE} A VPW Y VDD VSS\n.ends\n")
    return path


def test_held_run_turns_back_after_the_hold(tmp_path):
    cell, _ = characterise.described(PULSE)
    deck = sim.arc_deck(cell, cell.arcs()[0], {"VPW": 0}, TT, netlist(tmp_path), [(60e-12, 4e-15), (0.6e-9, 4e-15)],
                        hold=1.5e-9)
    assert "vpin a 0 pwl(0 0 1e-09 0 {1e-09+ramp} 1.2 {2.5e-09+ramp} 1.2 {2.5e-09+2*ramp} 0)" in deck
    control = deck.split(".control")[1]
    # a 60 ps slew is a 100 ps ramp, and 0.6 ns a 1 ns ramp
    assert "meas tran out_2 when v(y)=0.6 td=2.6e-09 fall=1" in control
    assert "meas tran out_2 when v(y)=0.6 td=3.5e-09 fall=1" in control
    assert "tran 1p 1.15e-08 0 2e-12" in control


def test_untimed_run_measures_no_output(tmp_path):
    cell, _ = characterise.described(PULSE)
    deck = sim.arc_deck(cell, cell.arcs()[0], {"VPW": 1}, TT, netlist(tmp_path), [(60e-12, 4e-15)], timed=False)
    assert "vside_vpw vpw 0 1.2" in deck
    assert "meas tran out_" not in deck and "when v(y)" not in deck
    assert "let delay_1 = 0" in deck and "meas tran charge_1 integ i(vvdd)" in deck
    timed = sim.arc_deck(cell, cell.arcs()[0], {"VPW": 0}, TT, netlist(tmp_path), [(60e-12, 4e-15)])
    assert "vside_vpw vpw 0 0" in timed and "meas tran out_2 when v(y)=0.6 td=9e-09 fall=1" in timed


def test_bias_deck_ramps_the_bias_in_each_state(tmp_path):
    cell, _ = characterise.described(PULSE)
    deck = sim.bias_deck(cell, "VPW", TT, netlist(tmp_path), cell.states(), 60e-12)
    assert "vbias_vpw vpw 0 pwl(0 0 1e-09 0 1.1e-09 1.2 9e-09 1.2 9.1e-09 0)" in deck
    control = deck.split(".control")[1]
    assert [line for line in control.splitlines() if line.startswith("alter")] == ["alter vin_a dc = 0",
                                                                                   "alter vin_a dc = 1.2"]
    assert "echo bias 1 $&charge_1 $&charge_2" in control


def test_leakage_deck_holds_the_bias_at_vdd(tmp_path):
    cell, _ = characterise.described(PULSE)
    deck = sim.leakage_deck(cell, TT, netlist(tmp_path), cell.states(), {"VPW": 1})
    assert "vin_vpw vpw 0 dc 1.2" in deck
    powers = [line for line in deck.splitlines() if line.startswith("let power")]
    assert powers == ["let power = -1.2 * (i(vvdd) + i(vin_vpw))",
                      "let power = -1.2 * (i(vvdd) + i(vin_a) + i(vin_vpw))"]


def test_bias_charges_are_read_by_state():
    log = "bias 1 -2e-15 3e-15\nbias 0 -4e-15 5e-15\n"
    assert sim.bias_charges(log, "x/run.log", 2) == [(-4e-15, 5e-15), (-2e-15, 3e-15)]


@pytest.mark.parametrize("log, message", [
    ("bias 0 -4e-15 5e-15q\nbias 1 -2e-15 3e-15\n", "cannot read"),
    ("bias 0 -4e-15\nbias 1 -2e-15 3e-15\n", "cannot read"),
    ("bias 0 -4e-15 5e-15\n", "2 bias charges expected, 1 found"),
    ("meas tran charge_2 integ i(vbias_vpw) failed!\nbias 0 -4e-15 5e-15\nbias 1 -2e-15 3e-15\n",
     "a measurement failed"),
])
def test_garbled_or_missing_bias_charge_fails(log, message):
    with pytest.raises(sim.SimulationError, match=message):
        sim.bias_charges(log, "x/run.log", 2)


# the Verilog model

def test_verilog_module_has_the_bias_port():
    text = verilog.module(cells.get(PULSE), [("A", "Y", 0.18, 0.19, "")])
    assert "module afkeep_pulse_1 (Y, A, VPW);" in text
    assert "  input VPW;" in text and "  input A;" in text
    assert "    (A => Y) = (0.1800, 0.1900);" in text
    assert "VPW =>" not in text


def test_verilog_pulse_ends_after_the_rise_delay_and_the_width():
    text = verilog.module(cells.get(PULSE), [("A", "Y", 0.18, 0.19, "")])
    assert f"  assign #({0.18 + pulse.VERILOG_WIDTH * 1e9:.4f}, 0) Y_END = A;" in text
    assert "  assign Y = (A) & ~Y_END;" in text
    assert "assign Y = A;" not in text


def test_verilog_pulse_without_a_specify_delay_ends_after_the_width():
    text = verilog.module(cells.get(PULSE))
    assert f"  assign #({pulse.VERILOG_WIDTH * 1e9:.4f}, 0) Y_END = A;" in text
    assert "specify" not in text


def test_one_shot_with_two_outputs_fails():
    cell = dataclasses.replace(cells.get(PULSE), outputs={"Y": "A", "Z": "A"})
    with pytest.raises(ValueError, match="one output, not 2"):
        verilog.module(cell)


@pytest.mark.parametrize("width", [0.0, -1e-12])
def test_cell_without_a_positive_width_is_no_one_shot_or_fails(width):
    cell = dataclasses.replace(cells.get(PULSE), width=width)
    if width == 0.0:
        assert "  assign Y = A;" in verilog.module(cell)
    else:
        with pytest.raises(ValueError, match="must be positive"):
            verilog.module(cell)


def test_specify_of_the_pulse_comes_from_its_table(tmp_path):
    slews, loads = [verilog.SPECIFY_SLEW * 1e-9, 0.4e-9], [4e-15, verilog.SPECIFY_LOAD * 1e-12]
    run = {(slew, load): point(delay_1=slew + load * 1e4, delay_2=2 * slew + load * 1e4)
           for slew in slews for load in loads}
    made = tables.build("positive_unate", [run], slews, loads, 1.2, 8e-9)
    group = liberty.cell(PULSE, 39.3, {"Y": "A"}, ["A"], {"A": (1e-15, 1e-15), "VPW": (1e-15, 1e-15)},
                         [(ARC, made)], [("!A", 1e-10)], bias={"VPW": "a bias"})
    path = tmp_path / "tt.lib"
    path.write_text(liberty.library(liberty.header("test", TT, 1e-9, "a test"), [group]))
    delays = build.specify([cells.get(PULSE)], path)
    (related, output, rise, fall, when), = delays[PULSE]
    assert (related, output, when) == ("A", "Y", "")
    assert rise == pytest.approx(0.25) and fall == pytest.approx(0.40)


def test_cell_missing_from_the_typical_liberty_gets_no_specify_and_a_warning(tmp_path, capsys):
    path = tmp_path / "tt.lib"
    path.write_text(liberty.library(liberty.header("test", TT, 1e-9, "a test"), [liberty.physical("x", 1.0, False)]))
    assert build.specify([cells.get(PULSE)], path) == {}
    assert f"{path} has no cell {PULSE}" in capsys.readouterr().err


def test_listed_cell_without_its_arc_fails(tmp_path):
    path = tmp_path / "tt.lib"
    path.write_text(f'library (x) {{ cell ({PULSE}) {{ pin (Y) {{ direction : "output"; }} }} }}\n')
    with pytest.raises(build.BuildError, match="no arc from A to Y"):
        build.specify([cells.get(PULSE)], path)
