import shutil
import subprocess
from pathlib import Path

import pytest

from afkeep.cells import pulse
from afkeep.studies import pulsemodel
from afkeep.studies.pulserange import FigureError

ROOT = Path(__file__).resolve().parents[1]

SUPPLY = 1.2
NAMES = [name for name, _ in pulsemodel.samples()]

# the model as it was before the one-shot: Y follows A
FOLLOWER = """`timescale 1ns/1ps
module afkeep_pulse_1 (Y, A, VPW);
  output Y;
  input A;
  input VPW;
  assign Y = A;
  specify
    (A => Y) = (0.1456, 0.1259);
  endspecify
endmodule
"""

LIBERTY = """library (test) {
  time_unit : "1ns";
  cell (afkeep_pulse_1) {
    pin (Y) {
      direction : "output";
      timing () {
        related_pin : "A";
        cell_fall (t) {
          index_1 ("0.06, 0.15");
          index_2 ("0.004, 0.01");
          values ("0.1, 0.11", "0.12, 0.1259");
        }
        fall_transition (t) {
          index_1 ("0.06, 0.15");
          index_2 ("0.004, 0.01");
          values ("0.02, 0.03", "0.03, 0.0347");
        }
      }
    }
  }
}
"""


def icarus(model, tmp_path):
    (tmp_path / "model.v").write_text(model)
    (tmp_path / "tb.v").write_text(pulsemodel.testbench())
    subprocess.run(["iverilog", "-gspecify", "-o", "tb.vvp", "tb.v", "model.v"], cwd=tmp_path, check=True)
    done = subprocess.run(["vvp", "-n", "tb.vvp"], cwd=tmp_path, capture_output=True, text=True, check=True)
    return pulsemodel.read_icarus(done.stdout, "vvp")


def icarus_output(levels=None, rises=(1146, 3346, 4646)):
    levels = levels or {}
    lines = [f"sample {name} {levels.get(name, '0')}" for name in NAMES]
    lines += [f"rise {time}" for time in rises] + ["done", "tb.v:20: $finish called at 6500 (1ps)"]
    return "\n".join(lines) + "\n"


def spice_side(**levels):
    return {name: levels.get(name, "0") for name in NAMES}, [1.1, 3.3, 4.6]


# the samples and the waves

def test_samples_fall_before_each_rise_and_a_nanosecond_into_each_long_wave():
    assert pulsemodel.samples() == [("before_rise_1", 0.9), ("rise_1_plus_1ns", 2.0), ("before_rise_2", 3.1),
                                    ("before_rise_3", 4.4), ("rise_3_plus_1ns", 5.5), ("end", 6.4)]


def test_overlapping_waves_fail():
    with pytest.raises(pulsemodel.ModelError, match="overlap"):
        pulsemodel.samples(((1.0, 1.2), (2.1, 0.3)), 4.0)


# the levels of ngspice

@pytest.mark.parametrize("value, expected", [(0.1 * SUPPLY - 1e-6, "0"), (0.1 * SUPPLY + 1e-6, "between"),
                                             (0.9 * SUPPLY - 1e-6, "between"), (0.9 * SUPPLY + 1e-6, "1")])
def test_level_just_inside_and_just_past_each_rail_band(value, expected):
    assert pulsemodel.state(value, SUPPLY) == expected


def waves(y):
    return {"time": [0, 1e-9, 2e-9, 3e-9, 4e-9][:len(y)], "v(vdd)": [SUPPLY] * len(y), "v(y)": y}


def test_pulse_that_reaches_the_upper_band_counts():
    assert pulsemodel.spice_pulses(waves([0, 0.9 * SUPPLY + 1e-6, 0, 0, 0]), "t") == [pytest.approx(0.6 / (0.9 * SUPPLY + 1e-6))]


def test_pulse_just_short_of_the_upper_band_fails():
    with pytest.raises(pulsemodel.ModelError, match="reaches only"):
        pulsemodel.spice_pulses(waves([0, 0.9 * SUPPLY - 1e-6, 0, 0, 0]), "t")


def test_output_left_high_at_the_end_fails():
    with pytest.raises(FigureError, match="does not end"):
        pulsemodel.spice_pulses(waves([0, 1.2, 1.2]), "t")


def test_read_spice_turns_a_short_file_into_a_model_error(tmp_path):
    path = tmp_path / "pulse_model.data"
    path.write_text(" time v(vdd) v(a) v(y) v(a_arc)\n 0 1.2 0 0 0\n")
    with pytest.raises(pulsemodel.ModelError, match="no column v\\(y_arc\\)"):
        pulsemodel.read_spice(path)


def test_sample_past_the_end_of_the_run_fails():
    with pytest.raises(pulsemodel.ModelError, match="before the sample"):
        pulsemodel.value_at([0, 1e-9], [0, 0], 2e-9)


# Icarus

def test_icarus_output_is_read():
    levels, rises = pulsemodel.read_icarus(icarus_output({"end": "x"}), "vvp")
    assert levels["end"] == "x" and levels["before_rise_1"] == "0"
    assert rises == [1.146, 3.346, 4.646]


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("sample end 0\n", ""), "no sample end"),
    (lambda text: text.replace("done\n", ""), "did not finish"),
    (lambda text: text + "sample end 0\n", "cannot read"),
    (lambda text: text.replace("rise 1146", "rise 1.146"), "cannot read"),
    (lambda text: text.replace("done", "VCD warning"), "cannot read"),
])
def test_garbled_or_short_icarus_output_fails(change, message):
    with pytest.raises(pulsemodel.ModelError, match=message):
        pulsemodel.read_icarus(change(icarus_output()), "vvp")


def test_pulses_are_counted_in_their_waves():
    assert pulsemodel.pulses_by_wave([1.1, 1.5, 4.6]) == [2, 0, 1]


def test_rise_before_the_first_wave_fails():
    with pytest.raises(pulsemodel.ModelError, match="before the first rise"):
        pulsemodel.pulses_by_wave([0.5, 1.1])


def test_the_committed_model_gives_one_pulse_for_each_rise_and_none_a_nanosecond_in(tmp_path):
    levels, rises = icarus((ROOT / "verilog/afkeep.v").read_text(), tmp_path)
    assert set(levels.values()) == {"0"}
    assert pulsemodel.pulses_by_wave(rises) == [1, 1, 1]


def test_the_committed_model_ends_its_pulse_after_its_width(tmp_path):
    # a hand calculation: Y rises the specify rise delay after A and falls the width after that, with A still high
    model = (ROOT / "verilog/afkeep.v").read_text()
    (tmp_path / "model.v").write_text(model)
    (tmp_path / "tb.v").write_text("""`timescale 1ps/1ps
module tb;
  reg A = 1'b0;
  wire Y;
  afkeep_pulse_1 dut (.Y(Y), .A(A), .VPW(1'b1));
  always @(Y) $display("%0d %b", $time, Y);
  initial begin #1000 A = 1'b1; #1200 A = 1'b0; #1000 $finish; end
endmodule
""")
    subprocess.run(["iverilog", "-gspecify", "-o", "tb.vvp", "tb.v", "model.v"], cwd=tmp_path, check=True)
    done = subprocess.run(["vvp", "-n", "tb.vvp"], cwd=tmp_path, capture_output=True, text=True, check=True)
    changes = [line.split() for line in done.stdout.splitlines() if not line.startswith(("tb.v", "VCD"))]
    rise = float(model.split("module afkeep_pulse_1")[1].split("(A => Y) = (")[1].split(",")[0])
    (up, high), (down, low) = changes[-2:]
    assert (high, low) == ("1", "0")
    # Icarus keeps whole picoseconds
    assert int(up) == pytest.approx(1000 + rise * 1000, abs=1)
    assert int(down) - int(up) == pytest.approx(pulse.VERILOG_WIDTH * 1e12, abs=1)


@pytest.mark.parametrize("name", ["pulse_model_follows_a", "pulse_fall_table"])
def test_fault_patch_applies_and_says_it_is_a_deliberate_bug(tmp_path, name):
    patch = ROOT / "tests/faults" / f"{name}.patch"
    assert patch.read_text().startswith("Deliberate test bug: ")
    for target in ("verilog/afkeep.v", "lib/afkeep_tt.lib"):
        (tmp_path / target).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / target, tmp_path / target)
    subprocess.run(["patch", "-p1", "--dry-run", "-i", str(patch)], cwd=tmp_path, check=True, capture_output=True)


def test_the_model_that_follows_a_differs_a_nanosecond_into_each_long_wave(tmp_path):
    model = icarus(FOLLOWER, tmp_path)
    items, mismatches = pulsemodel.compare(model, spice_side())
    assert mismatches == 2
    assert [item for item, left, right in items if left != right] == [
        "Y at rise_1_plus_1ns (2 ns)", "Y at rise_3_plus_1ns (5.5 ns)"]


# the comparison, with the difference on either side

@pytest.mark.parametrize("model_level, spice_level", [("1", "0"), ("0", "1"), ("x", "0"), ("0", "between")])
def test_a_level_that_differs_either_way_counts(model_level, spice_level):
    model = pulsemodel.read_icarus(icarus_output({"end": model_level}), "vvp")
    assert pulsemodel.compare(model, spice_side(end=spice_level))[1] == 1


@pytest.mark.parametrize("model_rises, spice_rises", [((1146, 3346), [1.1, 3.3, 4.6]),
                                                      ((1146, 3346, 4646), [1.1, 3.3])])
def test_a_missing_pulse_on_either_side_counts(model_rises, spice_rises):
    model = pulsemodel.read_icarus(icarus_output(rises=model_rises), "vvp")
    levels, _ = spice_side()
    assert pulsemodel.compare(model, (levels, spice_rises))[1] == 1


def test_the_same_levels_and_pulses_give_no_mismatch():
    model = pulsemodel.read_icarus(icarus_output(), "vvp")
    items, mismatches = pulsemodel.compare(model, spice_side())
    assert mismatches == 0 and len(items) == 9


# the fall arc

def arc_run(times, a, y):
    return {"time": times, "v(vdd)": [SUPPLY] * len(times), "v(a_arc)": a, "v(y_arc)": y}


def test_fall_arc_from_a_drawn_edge():
    # A falls through 0.6 V at 2.0 ns; Y falls linearly from 1.2 V at 2.1 ns to 0 at 2.2 ns, so it crosses
    # 0.6 V at 2.15 ns and 0.96 V and 0.24 V at 2.12 and 2.18 ns
    table = arc_run([0, 1.9e-9, 2.1e-9, 2.2e-9, 3e-9], [1.2, 1.2, 0, 0, 0], [1.2, 1.2, 1.2, 0, 0])
    delay, slew = pulsemodel.fall_arc(table, "t")
    assert delay == pytest.approx(150e-12)
    assert slew == pytest.approx(60e-12)


def test_arc_with_no_fall_of_y_fails():
    with pytest.raises(pulsemodel.ModelError, match="does not fall through VDD/2 once, after A"):
        pulsemodel.fall_arc(arc_run([0, 1e-9, 2e-9], [1.2, 1.2, 0], [1.2, 1.2, 1.2]), "t")


def test_arc_whose_y_falls_before_a_fails():
    table = arc_run([0, 1e-9, 2e-9, 3e-9], [1.2, 1.2, 1.2, 0], [1.2, 0, 0, 0])
    with pytest.raises(pulsemodel.ModelError, match="does not fall through VDD/2 once, after A"):
        pulsemodel.fall_arc(table, "t")


@pytest.mark.parametrize("delay, slew, over", [
    (105.1e-12, 50e-12, True), (104.9e-12, 50e-12, False),       # 5 % of a 100 ps delay
    (100e-12, 50e-12 + 2.6e-12, True), (100e-12, 50e-12 + 2.4e-12, False),   # 5 % of a 50 ps slew
    (100e-12, 22.1e-12, True), (100e-12, 17.9e-12, True), (100e-12, 21.9e-12, False),   # 2 ps on a 20 ps slew
])
def test_fall_error_just_inside_and_just_past_its_allowance(delay, slew, over):
    table = (100e-12, 50e-12) if slew > 30e-12 else (100e-12, 20e-12)
    assert (pulsemodel.fall_error((delay, slew), table) > 1) == over


@pytest.mark.parametrize("found", [((110e-12, 50e-12)), ((100e-12, 55e-12))])
def test_fall_error_takes_the_worse_of_delay_and_slew_either_way(found):
    assert pulsemodel.fall_error(found, (100e-12, 50e-12)) == pytest.approx(2.0)


def test_table_point_is_read_at_the_specify_point(tmp_path):
    path = tmp_path / "tt.lib"
    path.write_text(LIBERTY)
    delay, slew = pulsemodel.table_point(path)
    assert delay == pytest.approx(125.9e-12) and slew == pytest.approx(34.7e-12)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("0.01\"", "0.02\""), "no point"),
    (lambda text: text.replace('"1ns"', '"1ps"'), "time_unit"),
    (lambda text: text.replace("0.1259", "0.12x9"), "cannot read"),
    (lambda text: text.replace("afkeep_pulse_1", "afkeep_inv_1"), "no cell"),
])
def test_garbled_liberty_fails(tmp_path, change, message):
    path = tmp_path / "tt.lib"
    path.write_text(change(LIBERTY))
    with pytest.raises(pulsemodel.ModelError, match=message):
        pulsemodel.table_point(path)


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(pulsemodel.ModelError, match="tt.lib"):
        pulsemodel.table_point(tmp_path / "tt.lib")


# the deck and the run

def test_deck_wires_each_instance_by_port_name():
    text = pulsemodel.deck("h.lib", "cells.spice", ["VDD", "Y", "A", "VSS", "VPW"])
    assert "xwave vdd y a 0 vpw afkeep_pulse_1" in text
    assert "xarc vdd y_arc a_arc 0 vpw_arc afkeep_pulse_1" in text
    assert "vpw_arc vpw_arc 0 0" in text and "vpw vpw 0 {vdd}" in text


def test_deck_edges_are_centred_on_the_wave_times():
    text = pulsemodel.deck("h.lib", "cells.spice", ["A", "VPW", "Y", "VDD", "VSS"])
    assert "0.9700n 0 1.0300n {vdd} 2.1700n {vdd} 2.2300n 0" in text


@pytest.mark.parametrize("missing", ["netlist", "header", "model", "lib"])
def test_missing_input_fails_and_leaves_no_report(tmp_path, missing):
    paths = {}
    for name in ("netlist", "header", "model", "lib"):
        paths[name] = tmp_path / name
        if name != missing:
            paths[name].write_text("* written for a test\n")
    folder = tmp_path / "run"
    with pytest.raises(pulsemodel.ModelError, match="does not exist"):
        pulsemodel.run(paths["netlist"], paths["header"], folder, paths["model"], paths["lib"])
    assert not (folder / pulsemodel.REPORT).exists()


@pytest.mark.parametrize("line", ["Error: no such vector v(y)", "doAnalyses: TRAN:  Timestep too small",
                                  "tran simulation(s) aborted"])
def test_ngspice_log_that_reports_an_error_fails(line):
    with pytest.raises(pulsemodel.ModelError, match="ngspice: "):
        pulsemodel.check_log(f"Circuit: * pulse_model\n{line}\n", "pulse_model.log")


def test_clean_ngspice_log_passes():
    pulsemodel.check_log("Circuit: * pulse_model\nNo. of Data Rows : 3400\n", "pulse_model.log")


def test_missing_program_fails():
    with pytest.raises(pulsemodel.ModelError, match="not on PATH"):
        pulsemodel.tool("nokit-iverilog")


def test_main_without_inputs_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    assert pulsemodel.main([]) == 2
    assert "does not exist" in capsys.readouterr().err
