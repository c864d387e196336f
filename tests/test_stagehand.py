import math
import os
import re
from pathlib import Path

import pytest

from afkeep.studies import stagehand

ROOT = Path(__file__).resolve().parents[1]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
CHAIN8 = (ROOT / "benches/chain8.sp").read_text()

CELL = """* afkeep_and2dr_1, written for a test
.subckt afkeep_and2dr_1 A A_N B B_N Y Y_N VDD VSS
X0 Y x VSS VSS sg13_lv_nmos ad=0.209p pd=1.48u as=0.374p ps=2.88u w=1.1u l=0.13u pre_layout=0
X1 x B m VSS sg13_lv_nmos ad=0.34p pd=2.68u
+ as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
X2 m A VSS VSS sg13_lv_nmos w=1u l=0.13u
Cw0 A x 2e-16
Cw1 x VSS 1.5f
Cw2 Y VDD 4e-16
.ends
"""

# a run of ngspice as the deck prints it
LOG = """Circuit: * stage_hand
supply = 1.200000e+00
i_start = 2.000000e-04
i_half = 2.000000e-04
c_x_start = 1.500000e-14
c_x_half = 1.500000e-14
c_ab_start = 1.000000e-15
c_ab_half = 1.000000e-15
i_edge_half = 0.000000e+00
i_edge_three_quarter = 5.000000e-05
c_pins = 1.000000e-14
i_drive = 2.000000e-04
c_y = 5.000000e-15
"""


# a stage xs on y3, driven by xd, with a capacitor to ground written either way round
DECK = """* a two-stage chain, written for a test
vdd vdd 0 1.2
xd y2 yn2 y2 yn2 y3 yn3 vdd 0 afkeep_and2dr_1
xs y3 yn3 y3 yn3 y4 yn4 vdd 0 afkeep_and2dr_1
c3 y3 0 2f
c3b 0 y3 3f
c4 y4 0 5f
.control
tran 1p 1n
meas tran rise when v(y3)=0.6 rise=1
.endc
.end
"""


def values(**changed):
    found = stagehand.read_log(LOG, "stage_hand.log")
    found.update(changed)
    return found


# numbers

@pytest.mark.parametrize("word, value", [("5f", 5e-15), ("0.34p", 0.34e-12), ("1.2e-16", 1.2e-16),
                                         ("2MEG", 2e6), ("1.74u", 1.74e-6), ("3", 3.0)])
def test_spice_numbers(word, value):
    assert stagehand.number(word, "here") == pytest.approx(value, rel=1e-9, abs=0)


def test_garbled_number_names_the_place():
    with pytest.raises(stagehand.StageHandError, match=r"deck line 3: cannot read the value 'f5'"):
        stagehand.number("f5", "deck line 3")


# the extracted netlist

def test_wiring_on_x_in_either_order():
    cell = stagehand.read_cell(CELL, "cell.spice")
    assert cell["wiring"] == pytest.approx(1.7e-15, rel=1e-9, abs=0)
    assert {"X", "M", "Y", "VSS"} <= cell["nets"]
    assert "X1 x B m VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0" in cell["body"]


def test_pieces_of_x_count_as_x():
    text = CELL.replace("Cw2 Y VDD 4e-16", "Cw2 x__1 VDD 4e-16\nR0 x x__1 12")
    assert stagehand.read_cell(text, "cell.spice")["wiring"] == pytest.approx(2.1e-15, rel=1e-9, abs=0)


def test_schematic_capitals_are_read():
    cell = stagehand.read_cell((ROOT / "cells/afkeep_and2dr_1.spice").read_text(), "cells/afkeep_and2dr_1.spice")
    assert cell["wiring"] == 0
    assert {"X", "X_N", "R"} <= cell["nets"]


def test_missing_subckt_fails():
    with pytest.raises(stagehand.StageHandError, match="cell.spice: no .subckt afkeep_and2dr_1"):
        stagehand.read_cell(CELL.replace("afkeep_and2dr_1 A", "afkeep_inv_1 A"), "cell.spice")


def test_cut_netlist_fails():
    with pytest.raises(stagehand.StageHandError, match="cell.spice: .subckt afkeep_and2dr_1 has no .ends"):
        stagehand.read_cell(CELL.replace(".ends\n", ""), "cell.spice")


def test_wrong_ports_fail():
    text = CELL.replace("Y Y_N VDD VSS\n", "Y VDD VSS\n", 1)
    with pytest.raises(stagehand.StageHandError, match="has the ports A A_N B B_N Y VDD VSS, not"):
        stagehand.read_cell(text, "cell.spice")


def test_cell_without_x_fails():
    text = CELL.replace(" x ", " xx ").replace("Cw1 x ", "Cw1 xx ")
    with pytest.raises(stagehand.StageHandError, match="cell.spice: afkeep_and2dr_1 has no net X"):
        stagehand.read_cell(text, "cell.spice")


def test_garbled_netlist_line_names_the_line():
    with pytest.raises(stagehand.StageHandError, match=r"cell.spice line 8: cannot read 'Cw1 x'"):
        stagehand.read_cell(CELL.replace("Cw1 x VSS 1.5f", "Cw1 x"), "cell.spice")


def test_garbled_capacitor_value_names_the_line():
    with pytest.raises(stagehand.StageHandError, match=r"cell.spice line 8: cannot read the value 'one'"):
        stagehand.read_cell(CELL.replace("1.5f", "one"), "cell.spice")


# the chain's load on the stage's inputs

def test_chain8_load_of_stage_4():
    found = stagehand.chain_load(CHAIN8, "chain8.sp")
    assert found == {"net": "y3", "driver": "x3", "load": pytest.approx(5e-15, rel=1e-9, abs=0)}


def test_inputs_on_two_nets_fail():
    text = CHAIN8.replace("x4 y3 yn3 y3 yn3", "x4 y3 yn3 y2 yn3")
    with pytest.raises(stagehand.StageHandError, match="A and B of x4 are on different nets"):
        stagehand.chain_load(text, "chain8.sp")


def test_other_load_on_the_net_fails():
    text = CHAIN8.replace("c3 y3 0 5f", "c3 y3 0 5f\nxextra y3 ye vdd vss afkeep_inv_1")
    with pytest.raises(stagehand.StageHandError, match="xextra loads y3"):
        stagehand.chain_load(text, "chain8.sp")


def test_missing_stage_fails():
    with pytest.raises(stagehand.StageHandError, match="chain8.sp: no instance x9"):
        stagehand.chain_load(CHAIN8, "chain8.sp", stage="x9")


def test_load_of_a_small_deck():
    found = stagehand.chain_load(DECK, "deck.sp", stage="xs")
    assert found == {"net": "y3", "driver": "xd", "load": pytest.approx(5e-15, rel=1e-9, abs=0)}


def test_a_capacitor_written_over_two_lines_is_counted():
    text = DECK.replace("c3 y3 0 2f\n", "c3 y3\n+ 0 2f\n")
    assert stagehand.chain_load(text, "deck.sp", stage="xs")["load"] == pytest.approx(5e-15, rel=1e-9, abs=0)


def test_a_subcircuit_of_the_deck_keeps_its_own_nets():
    text = DECK.replace(".control", ".subckt pad y3 z\nr1 y3 z 1k\nc1 y3 z 9f\n.ends\n.control")
    assert stagehand.chain_load(text, "deck.sp", stage="xs")["load"] == pytest.approx(5e-15, rel=1e-9, abs=0)


@pytest.mark.parametrize("line", [
    "c3 y3 0 2f ic=0",
    "c3 y3 0",
    "c3 y3 y3 2f",
    "r1 y3 0 10k",
    "l1 y3 0 1n",
    "vbias y3 0 0.6",
    "iload y3 0 1u",
    "e1 sense 0 y3 0 1",
    "b1 sense 0 v=v(y3)",
    "d1 0 y3 dmodel",
    "m1 y3 g 0 0 sg13_lv_nmos w=1u l=0.13u",
])
def test_an_element_on_the_net_that_cannot_be_counted_fails(line):
    text = DECK.replace("c3 y3 0 2f", line)
    name = line.split()[0]
    with pytest.raises(stagehand.StageHandError, match=f"deck.sp line 5: '{re.escape(name)} .*' is on y3"):
        stagehand.chain_load(text, "deck.sp", stage="xs")


def test_an_element_elsewhere_is_left_alone():
    text = DECK.replace("c3 y3 0 2f", "c3 y3 0 2f\nr1 y4 0 10k\nc9 y30 0 7f")
    assert stagehand.chain_load(text, "deck.sp", stage="xs")["load"] == pytest.approx(5e-15, rel=1e-9, abs=0)


def test_garbled_capacitor_on_the_net_fails():
    with pytest.raises(stagehand.StageHandError, match=r"deck.sp line 6: cannot read the value 'three'"):
        stagehand.chain_load(DECK.replace("3f", "three"), "deck.sp", stage="xs")


# the ngspice log

def test_log_is_read():
    assert values()["c_pins"] == 1e-14


def test_log_without_a_value_fails():
    text = LOG.replace("c_y = 5.000000e-15\n", "")
    with pytest.raises(stagehand.StageHandError, match="stage_hand.log: no value for c_y, so the run is incomplete"):
        stagehand.read_log(text, "stage_hand.log")


def test_log_with_an_error_fails():
    text = LOG + "Error: no such vector i(vhold_x)\n"
    with pytest.raises(stagehand.StageHandError, match=r"stage_hand.log: ngspice: Error: no such vector"):
        stagehand.read_log(text, "stage_hand.log")


def test_garbled_log_value_fails():
    with pytest.raises(stagehand.StageHandError, match="stage_hand.log: cannot read c_y = 5.0e-1x5"):
        stagehand.read_log(LOG.replace("c_y = 5.000000e-15", "c_y = 5.0e-1x5"), "stage_hand.log")


def test_log_value_not_finite_fails():
    with pytest.raises(stagehand.StageHandError, match="stage_hand.log: i_drive is not finite"):
        stagehand.read_log(LOG.replace("i_drive = 2.000000e-04", "i_drive = nan"), "stage_hand.log")


def test_value_printed_twice_differently_fails():
    with pytest.raises(stagehand.StageHandError, match="c_y is printed twice"):
        stagehand.read_log(LOG + "c_y = 6e-15\n", "stage_hand.log")


# the hand value

def test_hand_value():
    # X: (15 fF * 0.6 V + 1 fF * 1.2 V) / 200 uA = 51 ps
    # inputs: 20 fF * 0.6 V / 200 uA = 60 ps at a third of the current, so 40 ps more
    figures = stagehand.hand(values(), 5e-15, 5e-15)
    assert figures["pulldown_x_hand_ps"] == pytest.approx(91.0)
    assert figures["edge_ps"] == pytest.approx(60.0)
    assert figures["cx_device_ff"] == pytest.approx(10.0)
    assert figures["edge_current_ua"] == pytest.approx(200 / 3)


def test_the_mean_current_is_of_both_ends():
    assert stagehand.hand(values(i_start=3e-4, i_half=1e-4), 5e-15, 5e-15)["discharge_ua"] == pytest.approx(200)
    assert stagehand.hand(values(i_start=1e-4, i_half=3e-4), 5e-15, 5e-15)["discharge_ua"] == pytest.approx(200)


@pytest.mark.parametrize("name", ["i_start", "i_half"])
def test_no_discharge_fails_and_a_small_one_passes(name):
    with pytest.raises(stagehand.StageHandError, match="X does not discharge"):
        stagehand.hand(values(**{name: 0.0}), 5e-15, 5e-15)
    assert stagehand.hand(values(**{name: 1e-9}), 5e-15, 5e-15)["pulldown_x_hand_ps"] > 0


def test_no_drive_of_the_inputs_fails():
    with pytest.raises(stagehand.StageHandError, match="does not charge Y"):
        stagehand.hand(values(i_drive=0.0), 5e-15, 5e-15)
    assert stagehand.hand(values(i_drive=1e-4), 5e-15, 5e-15)["edge_ps"] == pytest.approx(120.0)


def test_capacitance_just_below_the_wiring_fails():
    assert stagehand.hand(values(), 15e-15, 5e-15)["cx_device_ff"] == pytest.approx(0)
    with pytest.raises(stagehand.StageHandError, match="less than its wiring alone"):
        stagehand.hand(values(), 15.01e-15, 5e-15)


def test_swing_ending_within_the_input_edge_fails():
    # at full current from the start, X needs exactly the 60 ps of the input edge at 20 fF
    flat = dict(i_edge_half=2e-4, i_edge_three_quarter=2e-4, c_ab_start=0.0, c_ab_half=0.0)
    assert stagehand.hand(values(c_x_start=20e-15, c_x_half=20e-15, **flat), 5e-15, 5e-15)[
        "pulldown_x_hand_ps"] == pytest.approx(60.0)
    with pytest.raises(stagehand.StageHandError, match="before the inputs end their rise"):
        stagehand.hand(values(c_x_start=19.98e-15, c_x_half=19.98e-15, **flat), 5e-15, 5e-15)


def test_deck_prints_every_name():
    deck = stagehand.deck(stagehand.read_cell(CELL, "cell.spice"), "/h/header.spice", "/n/cells.spice")
    assert deck.startswith("* stage_hand")
    assert '.include "/h/header.spice"' in deck and '.include "/n/cells.spice"' in deck
    for name in stagehand.NAMES:
        assert f"print {name}\n" in deck
    assert "vhold_x X 0 {vdd}" in deck


# the driver, with stand-ins for ngspice

def inputs(tmp_path, cell=CELL):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(cell)
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2\n")
    return netlist, header


def stand_in(tmp_path, body):
    program = tmp_path / "bin" / "ngspice"
    program.parent.mkdir(exist_ok=True)
    program.write_text("#!/bin/sh\n" + body + "\n")
    program.chmod(0o755)
    return str(program)


def test_stand_in_run_writes_the_result(tmp_path):
    (tmp_path / "given.log").write_text(LOG)
    program = stand_in(tmp_path, f"cat {tmp_path / 'given.log'}")
    figures = stagehand.run(*inputs(tmp_path), tmp_path / "run", ROOT / "benches/chain8.sp", ngspice=program)
    assert figures["cx_wiring_ff"] == pytest.approx(1.7)
    result = (tmp_path / "run" / stagehand.RESULT).read_text()
    assert result.startswith("# generated by afkeep.studies.stagehand")
    assert "pulldown_x_hand_ps = " in result
    assert (tmp_path / "run/stage_hand.sp").read_text().startswith("* stage_hand")


def test_incomplete_log_fails_and_clears_the_old_result(tmp_path):
    run = tmp_path / "run"
    run.mkdir()
    (run / stagehand.RESULT).write_text("pulldown_x_hand_ps = 80\n")
    (tmp_path / "given.log").write_text(LOG.replace("c_y = 5.000000e-15\n", ""))
    program = stand_in(tmp_path, f"cat {tmp_path / 'given.log'}")
    with pytest.raises(stagehand.StageHandError, match="stage_hand.log: no value for c_y"):
        stagehand.run(*inputs(tmp_path), run, ROOT / "benches/chain8.sp", ngspice=program)
    assert not (run / stagehand.RESULT).exists()
    assert not (run / (stagehand.RESULT + ".part")).exists()


def test_ngspice_failure_fails(tmp_path):
    program = stand_in(tmp_path, "echo 'Error: circuit not parsed.'; exit 1")
    with pytest.raises(stagehand.StageHandError, match="ngspice exited with status 1, see .*stage_hand.log"):
        stagehand.run(*inputs(tmp_path), tmp_path / "run", ROOT / "benches/chain8.sp", ngspice=program)


def test_ngspice_crash_fails(tmp_path):
    program = stand_in(tmp_path, "kill -SEGV $$")
    with pytest.raises(stagehand.StageHandError, match="signal 11"):
        stagehand.run(*inputs(tmp_path), tmp_path / "run", ROOT / "benches/chain8.sp", ngspice=program)


def test_garbled_netlist_fails_before_ngspice(tmp_path):
    program = stand_in(tmp_path, f"touch {tmp_path / 'ran'}")
    netlist, header = inputs(tmp_path, CELL.replace(".ends\n", ""))
    with pytest.raises(stagehand.StageHandError, match="cells.spice: .subckt afkeep_and2dr_1 has no .ends"):
        stagehand.run(netlist, header, tmp_path / "run", ROOT / "benches/chain8.sp", ngspice=program)
    assert not (tmp_path / "ran").exists()
    assert not (tmp_path / "run" / stagehand.RESULT).exists()


@pytest.mark.parametrize("which", ["netlist", "header"])
def test_missing_input_fails(tmp_path, which, monkeypatch, capsys):
    netlist, header = inputs(tmp_path)
    {"netlist": netlist, "header": header}[which].unlink()
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert stagehand.main(["--bench", str(ROOT / "benches/chain8.sp")]) == 2
    assert f"{which} {tmp_path}" in capsys.readouterr().err


def test_missing_ngspice_fails(tmp_path):
    with pytest.raises(stagehand.StageHandError, match="none/ngspice is not on PATH"):
        stagehand.run(*inputs(tmp_path), tmp_path / "run", ROOT / "benches/chain8.sp",
                      ngspice=str(tmp_path / "none" / "ngspice"))


# ngspice on the committed schematic at tt

def test_ngspice_on_the_schematic(tmp_path, monkeypatch):
    models = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice"
    init = tmp_path / "init"
    init.mkdir()
    (init / ".spiceinit").write_text("set num_threads=1\n" + "".join(
        f"osdi {path}\n" for path in sorted((models / "osdi").glob("*.osdi"))))
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(init))
    header = tmp_path / "header.spice"
    header.write_text(f".lib {models}/models/cornerMOSlv.lib mos_tt\n.temp 27\n.param vdd=1.2\n")
    figures = stagehand.run(ROOT / "cells/afkeep_and2dr_1.spice", header, tmp_path / "run",
                            ROOT / "benches/chain8.sp")
    assert figures["swing_v"] == pytest.approx(0.6)
    assert figures["cx_wiring_ff"] == 0
    assert all(math.isfinite(value) and value > 0 for name, value in figures.items() if name != "cx_wiring_ff")
    assert figures["edge_current_ua"] < figures["discharge_ua"]

