"""The Verilog model of afkeep_pulse_1 against its extracted netlist, and the fall of Y after A against the
Liberty table.

    python -m afkeep.studies.pulsemodel [--netlist N] [--header H] [--out DIR] [--verilog V] [--lib L]

Levels. The same waves of A go to the model in Icarus, with its specify delays, and to the extracted cell in
ngspice, with VPW at VDD and Y into 10 fF. A rises three times: for 1.2 ns, for 0.3 ns and for 1.2 ns. Y is
compared before each rise, 1.0 ns after each long rise while A is still high, and at the end. In ngspice a
level lies within 10 % of a rail, and a level between is a mismatch. In each wave, from one rise of A to the
next, both must give the same number of pulses; in ngspice a pulse is a rise through VDD/2 that goes on to
90 % of VDD before it falls back through VDD/2. The figure `mismatches` counts the samples and waves that
differ.

Fall of Y after A. The Liberty's cell_fall and fall_transition of A to Y are taken with VPW at 0 V, A held
high for 1.5 ns after its rise, and then a straight ramp down; signoff holds A high until Y has settled and
finds no fall to time. The same run is made here at the point of the specify delays (0.15 ns, 0.01 pF), on
its own instance in the same deck, and `fall_error` is the larger, over delay and slew, of the difference
from the table over its allowance: 5 % of the table or 2 ps, whichever is more.

Run as a signoff command bench, the netlist, header and folder come from $SIGNOFF_NETLIST, $SIGNOFF_HEADER
and $SIGNOFF_DIR, and the Liberty is lib/afkeep_$SIGNOFF_CORNER.lib.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from ..char import liberty, sim
from ..char.characterise import PULSE_HOLD
from ..files import write_atomic
from ..views import verilog
from . import command_arguments
from .pulserange import FigureError, falls, peak, pulse_list, read_one, supply
from .stagehand import ERROR as NGSPICE_ERROR

CELL = "afkeep_pulse_1"
PORTS = {"A", "VPW", "Y", "VDD", "VSS"}

# each wave of A: its rise (the middle of its edge) and how long it stays high, in ns, and the end of the run
WAVES = ((1.0, 1.2), (3.2, 0.3), (4.5, 1.2))
END = 6.5
EDGE = 0.06  # 0 to 100 % time of each edge of A, in ns
LOAD = 10e-15
# Y is sampled this long after a rise of A while A is still high, and this long before the next rise
AFTER_RISE = 1.0
BEFORE_RISE = 0.1

# a level lies within this share of a rail, and a pulse reaches the upper one
RAIL = 0.1

# the fall arc's run: A rises at ARC_START (ns), over the ramp of the specify slew, on an instance with VPW at 0 V
ARC_START = 0.5
ARC_SLEW = verilog.SPECIFY_SLEW * 1e-9
ARC_LOAD = verilog.SPECIFY_LOAD * 1e-12
ALLOWANCE = (0.05, 2e-12)  # share of the table, and the least allowance in seconds

DATA = "pulse_model.data"
COLUMNS = ("v(vdd)", "v(a)", "v(y)", "v(a_arc)", "v(y_arc)")
REPORT = "pulse_model.txt"


class ModelError(ValueError):
    pass


def samples(waves=WAVES, end=END):
    """[(name, time in ns)] at which Y is compared."""
    found = []
    for index, (rise, high) in enumerate(waves, 1):
        found.append((f"before_rise_{index}", rise - BEFORE_RISE))
        if high > AFTER_RISE + EDGE:
            found.append((f"rise_{index}_plus_1ns", rise + AFTER_RISE))
    found.append(("end", end - BEFORE_RISE))
    times = [time for _, time in found]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise ModelError(f"the waves {waves} overlap")
    return found


def edges(waves=WAVES):
    """[(time in ns, level)] of A in the middle of each edge."""
    return [edge for rise, high in waves for edge in ((rise, 1), (rise + high, 0))]


def testbench(waves=WAVES, end=END):
    """An Icarus bench in picoseconds that prints the level of Y at each sample and the time of each rise of Y."""
    lines = ["`timescale 1ps/1ps", "module pulse_model_tb;", "  reg A = 1'b0;", "  wire Y;",
             f"  {CELL} dut (.Y(Y), .A(A), .VPW(1'b1));",
             "  always @(posedge Y) $display(\"rise %0d\", $time);",
             "  initial begin"]
    events = [(time, f"A = 1'b{level};") for time, level in edges(waves)]
    events += [(time, f'$display("sample {name} %b", Y);') for name, time in samples(waves, end)]
    now = 0
    for time, action in sorted((round(time * 1000), action) for time, action in events):
        lines.append(f"    #{time - now} {action}")
        now = time
    lines += [f"    #{round(end * 1000) - now} $display(\"done\");", "    $finish;", "  end", "endmodule"]
    return "\n".join(lines) + "\n"


def read_icarus(text, source, waves=WAVES, end=END):
    """({sample: level}, [rise times in ns]) from the bench's output; any other line fails."""
    names = [name for name, _ in samples(waves, end)]
    levels, rises, done = {}, [], False
    for line in text.splitlines():
        words = line.split()
        if not words or re.match(r"\S+:\d+: \$finish called", line):
            continue
        if words[0] == "sample" and len(words) == 3 and words[1] in names and words[1] not in levels:
            levels[words[1]] = words[2].lower()
        elif words[0] == "rise" and len(words) == 2 and words[1].isdigit():
            rises.append(int(words[1]) / 1000)
        elif words == ["done"]:
            done = True
        else:
            raise ModelError(f"{source}: cannot read {line.strip()!r}")
    missing = [name for name in names if name not in levels]
    if missing or not done:
        raise ModelError(f"{source}: the bench did not finish: no sample {', '.join(missing) or 'after the last'}")
    return levels, rises


def pulses_by_wave(rises, waves=WAVES, end=END):
    """The count of pulses that start in each wave, from its rise of A to the next."""
    bounds = [rise for rise, _ in waves] + [end]
    if any(time < bounds[0] for time in rises):
        raise ModelError(f"Y rises at {min(rises):g} ns, before the first rise of A")
    return [sum(1 for time in rises if start <= time < stop) for start, stop in zip(bounds, bounds[1:])]


def state(value, level):
    """'0' or '1' within RAIL of a rail of a supply at this level, else 'between'."""
    if value <= RAIL * level:
        return "0"
    if value >= (1 - RAIL) * level:
        return "1"
    return "between"


def value_at(times, values, time):
    for index in range(1, len(times)):
        if times[index] >= time:
            share = (time - times[index - 1]) / (times[index] - times[index - 1])
            return values[index - 1] + share * (values[index] - values[index - 1])
    raise ModelError(f"the run ends at {times[-1] * 1e9:g} ns, before the sample at {time * 1e9:g} ns")


def spice_pulses(table, source):
    """Start times in ns of the pulses of Y: rises through VDD/2 that reach the upper level before they fall back."""
    level = supply(table, source)
    found = []
    for rise, fall in pulse_list(table, "v(y)", level / 2, source):
        top = peak(table, "v(y)", source, rise, fall)
        if top < (1 - RAIL) * level:
            raise ModelError(f"{source}: Y rises through VDD/2 at {rise * 1e9:.4g} ns but reaches only "
                             f"{top / level:.3f} of VDD")
        found.append(rise * 1e9)
    return found


def compare(model, spice, waves=WAVES, end=END):
    """[(item, model, spice)] of every sample and wave, and the count that differ."""
    (levels, rises), (spice_levels, spice_rises) = model, spice
    items = [(f"Y at {name} ({time:g} ns)", levels[name], spice_levels[name]) for name, time in samples(waves, end)]
    items += [(f"pulses in wave {index} ({rise:g} ns, A high {high:g} ns)", str(count), str(spice_count))
              for index, ((rise, high), count, spice_count) in enumerate(
                  zip(waves, pulses_by_wave(rises, waves, end), pulses_by_wave(spice_rises, waves, end)), 1)]
    return items, sum(1 for _, left, right in items if left != right)


def fall_arc(table, source):
    """(delay, slew) in seconds of the fall of Y after the fall of A in the arc's run, by the library's thresholds."""
    level = supply(table, source)
    falls_a = falls(table, "v(a_arc)", sim.DELAY * level)
    falls_y = falls(table, "v(y_arc)", sim.DELAY * level)
    if len(falls_a) != 1:
        raise ModelError(f"{source}: the arc run's A falls through VDD/2 {len(falls_a)} times, not once")
    if len(falls_y) != 1 or falls_y[0] <= falls_a[0]:
        raise ModelError(f"{source}: the arc run's Y does not fall through VDD/2 once, after A")
    upper = falls(table, "v(y_arc)", sim.SLEW[1] * level)
    lower = falls(table, "v(y_arc)", sim.SLEW[0] * level)
    if len(upper) != 1 or len(lower) != 1:
        raise ModelError(f"{source}: the arc run's Y does not fall once through both slew thresholds")
    return falls_y[0] - falls_a[0], lower[0] - upper[0]


def fall_error(found, table):
    """The larger over delay and slew of |ngspice - table| over the allowance."""
    share, least = ALLOWANCE
    worst = 0.0
    for measured, expected in zip(found, table):
        if expected <= 0:
            raise ModelError(f"the table gives {expected * 1e12:g} ps")
        worst = max(worst, abs(measured - expected) / max(share * expected, least))
    return worst


def table_point(lib, cell=CELL):
    """(cell_fall, fall_transition) of A to Y in seconds at the point of the specify delays, which is given in
    the library's units of ns and pF."""
    try:
        text = Path(lib).read_text()
    except OSError as error:
        raise ModelError(f"{lib}: {error.strerror}") from None
    if not re.search(r'time_unit\s*:\s*"1ns"', text):
        raise ModelError(f"{lib}: no time_unit of 1ns")
    try:
        body = liberty.timing(text, cell, "Y", "A", lib)
        return tuple(liberty.point(body, kind, verilog.SPECIFY_SLEW, verilog.SPECIFY_LOAD, lib) * 1e-9
                     for kind in ("cell_fall", "fall_transition"))
    except liberty.LibertyError as error:
        raise ModelError(str(error)) from None


def deck(header, netlist, order, waves=WAVES, end=END):
    """One ngspice deck: the waves on one instance with VPW at VDD, the fall arc's run on another with VPW at 0 V."""
    half = EDGE / 2
    points = ["0 0"]
    for time, value in edges(waves):
        start, stop = ("0", "{vdd}") if value else ("{vdd}", "0")
        points += [f"{time - half:.4f}n {start}", f"{time + half:.4f}n {stop}"]
    ramp = sim.ramp(ARC_SLEW) * 1e9
    turn = ARC_START + ramp + PULSE_HOLD * 1e9
    arc = (f"pwl(0 0 {ARC_START:g}n 0 {ARC_START + ramp:.4f}n {{vdd}} {turn:.4f}n {{vdd}} "
           f"{turn + ramp:.4f}n 0)")
    if turn + ramp + 1.0 > end:
        raise ModelError("the fall arc's run does not end within the waves")

    def instance(name, a, vpw, y):
        nets = {"A": a, "VPW": vpw, "Y": y, "VDD": "vdd", "VSS": "0"}
        return f"{name} {' '.join(nets[port.upper()] for port in order)} {CELL}"

    return "\n".join([
        f"* pulse_model: generated by afkeep.studies.pulsemodel from {netlist}",
        f'.include "{header}"', f'.include "{netlist}"',
        "vdd vdd 0 {vdd}", "vpw vpw 0 {vdd}", "vpw_arc vpw_arc 0 0",
        f"va a 0 pwl({' '.join(points)})", f"va_arc a_arc 0 {arc}",
        instance("xwave", "a", "vpw", "y"), f"cy y 0 {LOAD:g}",
        instance("xarc", "a_arc", "vpw_arc", "y_arc"), f"cy_arc y_arc 0 {ARC_LOAD:g}",
        ".control", f"tran 1p {end:g}n 0 2p", "set wr_singlescale", "set wr_vecnames",
        f"wrdata {DATA} {' '.join(COLUMNS)}", ".endc", ".end"]) + "\n"


def read_spice(path, waves=WAVES, end=END):
    """({sample: level}, [pulse starts in ns], (fall delay, fall slew) in seconds) from the deck's waveforms."""
    source = str(path)
    try:
        table = read_one(path, COLUMNS)
        level = supply(table, source)
        times, values = table["time"], table["v(y)"]
        levels = {name: state(value_at(times, values, time * 1e-9), level) for name, time in samples(waves, end)}
        return levels, spice_pulses(table, source), fall_arc(table, source)
    except FigureError as error:
        raise ModelError(str(error)) from None


def check_log(text, source):
    """Stop on any line of an ngspice log that reports an error."""
    for line in text.splitlines():
        if NGSPICE_ERROR.search(line):
            raise ModelError(f"{source}: ngspice: {line.strip()}")


def simulate(program, arguments, folder, log, what):
    done = subprocess.run([program, *arguments], cwd=folder, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise ModelError(f"{what} exited with status {done.returncode}, see {log}")
    return done.stdout


def tool(name):
    program = shutil.which(name)
    if program is None:
        raise ModelError(f"{name} is not on PATH")
    return program


def run(netlist, header, folder, model, lib):
    """Runs Icarus and ngspice in the folder; returns the figures, and writes the comparison to REPORT."""
    for label, path in (("netlist", netlist), ("header", header), ("Verilog model", model), ("Liberty", lib)):
        if not path or not Path(path).is_file():
            raise ModelError(f"{label} {path} does not exist")
    iverilog, vvp, ngspice = tool("iverilog"), tool("vvp"), tool("ngspice")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    names = ("pulse_model_tb.v", "pulse_model_tb.vvp", "iverilog.log", "vvp.log", "pulse_model.sp", "pulse_model.log", DATA,
             REPORT)
    for stale in names:
        (folder / stale).unlink(missing_ok=True)

    table = table_point(lib)
    order = sim.ports(netlist, CELL)
    if set(port.upper() for port in order) != PORTS or len(order) != len(PORTS):
        raise ModelError(f"{netlist}: {CELL} has the ports {' '.join(order)}, not {' '.join(sorted(PORTS))}")

    write_atomic(folder / "pulse_model_tb.v", testbench())
    simulate(iverilog, ["-gspecify", "-o", "pulse_model_tb.vvp", "pulse_model_tb.v", str(Path(model).resolve())],
             folder, folder / "iverilog.log", "iverilog")
    output = simulate(vvp, ["-n", "pulse_model_tb.vvp"], folder, folder / "vvp.log", "vvp")
    model_side = read_icarus(output, str(folder / "vvp.log"))

    write_atomic(folder / "pulse_model.sp", deck(Path(header).resolve(), Path(netlist).resolve(), order))
    log = folder / "pulse_model.log"
    simulate(ngspice, ["-b", "pulse_model.sp"], folder, log, "ngspice")
    check_log(log.read_text(), str(log))
    levels, pulses, found = read_spice(folder / DATA)

    items, mismatches = compare(model_side, (levels, pulses))
    error = fall_error(found, table)
    figures = {"mismatches": mismatches, "compared": len(items), "fall_delay_ps": found[0] * 1e12,
               "fall_delay_table_ps": table[0] * 1e12, "fall_slew_ps": found[1] * 1e12,
               "fall_slew_table_ps": table[1] * 1e12, "fall_error": error}
    text = [f"# generated by afkeep.studies.pulsemodel from {model}, {netlist} and {lib}",
            "# item: the Verilog model; ngspice"]
    text += [f"{'same' if left == right else 'DIFFERS'}  {item}: {left}; {right}" for item, left, right in items]
    text += [f"{name} = {value:.6g}" for name, value in figures.items()]
    write_atomic(folder / REPORT, "\n".join(text) + "\n")
    return figures



def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m afkeep.studies.pulsemodel")
    command_arguments(parser, "build/pulse_model")
    parser.add_argument("--verilog", default="verilog/afkeep.v")
    corner = os.environ.get("SIGNOFF_CORNER")
    parser.add_argument("--lib", default=f"lib/afkeep_{corner}.lib" if corner else None,
                        help="default: lib/afkeep_$SIGNOFF_CORNER.lib")
    args = parser.parse_args(argv)
    try:
        figures = run(args.netlist, args.header, args.out, args.verilog, args.lib)
    except (OSError, ModelError, sim.SimulationError) as error:
        print(f"pulsemodel: {error}", file=sys.stderr)
        return 2
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
