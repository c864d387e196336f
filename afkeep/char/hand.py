"""A delay worked out from the drive current and the capacitance of the output, as a check on the tables.

For a step at the input, the output moves from its rail to half the swing at the current that the driving
device gives with its gate at the new input level. The current is taken from DC operating points at a few
output voltages, and the time is the sum of C dV / I over them. The capacitance is the load plus the extracted
wire capacitance on the output; the junction capacitance of the drains and the input ramp are left out, so the
figure comes out below the simulated delay.

    python -m afkeep.char.hand --netlist build/extracted/afkeep_inv_1.spice --lib lib/afkeep_tt.lib
                               --out runs/inverter_hand.md [--work build/hand] [--corner tt]
"""

import argparse
import re
import subprocess
import sys
import textwrap
from pathlib import Path

from . import characterise, liberty, sim
from ..files import write_atomic

STEPS = 6

# the table point that the record compares with
CELL, INPUT, OUTPUT = "afkeep_inv_1", "A", "Y"
SLEW = 0.02e-9
LOAD = 0.06e-12


def wire_capacitance(netlist, net):
    """The sum of the extracted capacitors that touch a net, in farads."""
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise sim.SimulationError(f"{netlist}: {error.strerror}") from None
    total, found = 0.0, False
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "Cc" and net in words[1:3]:
            try:
                total += float(words[3])
            except (IndexError, ValueError):
                raise sim.SimulationError(f"{netlist}: cannot read {line.strip()!r}") from None
            found = True
    if not found:
        raise sim.SimulationError(f"{netlist}: no capacitor on {net}")
    return total


def deck(cell, corner, netlist, levels, output, start, stop):
    vdd = corner["vdd"]
    order = sim.ports(netlist, cell)
    lines = [f"* afkeep.char.hand: {cell} drive current at {corner['name']}", sim.header(corner),
             f'.include "{netlist}"', sim.instance(cell, order), f"vvdd vdd 0 {vdd}", "vvss vss 0 0"]
    lines += [f"vin_{pin.lower()} {pin.lower()} 0 {vdd if value else 0}" for pin, value in levels.items()]
    lines.append(f"vout {output.lower()} 0 0")
    control = [".control"]
    for number in range(STEPS + 1):
        control += [f"alter vout dc = {start + (stop - start) * number / STEPS:g}", "op",
                    "let drive = i(vout)", f"echo current {number} $&drive", "destroy all"]
    return "\n".join(lines + control + [".endc", ".end"]) + "\n"


def currents(log, source):
    """The drive current at each of the STEPS + 1 output levels, as magnitudes; none may be missing or zero."""
    found = {}
    for line in log.splitlines():
        words = line.split()
        if not words or words[0] != "current":
            continue
        if (len(words) != 3 or not re.fullmatch(r"\d+", words[1]) or not re.fullmatch(sim.NUMBER, words[2])
                or int(words[1]) > STEPS):
            raise sim.SimulationError(f"{source}: cannot read {line.strip()!r}")
        found[int(words[1])] = abs(float(words[2]))
    missing = [str(number) for number in range(STEPS + 1) if number not in found]
    if missing:
        raise sim.SimulationError(f"{source}: {STEPS + 1} drive currents expected, {len(found)} found "
                                  f"(no current {', '.join(missing)})")
    zero = [str(number) for number in range(STEPS + 1) if found[number] == 0]
    if zero:
        raise sim.SimulationError(f"{source}: drive current {', '.join(zero)} of 0 to {STEPS} is zero, so the "
                                  "output would never reach half the swing")
    return [found[number] for number in range(STEPS + 1)]


def delay(drive, capacitance, swing):
    """Time to move a capacitance by swing, in len(drive) - 1 equal voltage steps, each at the mean of the
    currents at its two ends."""
    step = swing / (len(drive) - 1)
    return sum(capacitance * step * 2 / (drive[k] + drive[k + 1]) for k in range(len(drive) - 1))


def step_delay(cell, corner, netlist, levels, output, rising, load, folder):
    """Time for the output to go from its rail to half the swing, with the inputs at their new levels."""
    vdd = corner["vdd"]
    start, stop = (0.0, vdd / 2) if rising else (vdd, vdd / 2)
    log = sim.run(deck(cell, corner, netlist, levels, output, start, stop), folder)
    drive = currents(log, Path(folder, "run.log"))
    return delay(drive, load + wire_capacitance(netlist, output), vdd / 2)


def tabled(text, kind, source):
    slews, loads, rows = liberty.values(liberty.timing(text, CELL, OUTPUT, INPUT, source), kind, source)
    scaled_slew, scaled_load = round(SLEW / liberty.TIME, 9), round(LOAD / liberty.CAPACITANCE, 9)
    if scaled_slew not in slews or scaled_load not in loads:
        raise liberty.LibertyError(f"{source}: {CELL} {kind} has no point at {scaled_slew} ns and {scaled_load} pF")
    return rows[slews.index(scaled_slew)][loads.index(scaled_load)] * liberty.TIME


def commit():
    """The checked-out commit, and the changed files that are not in it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True)
        status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                                text=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        raise sim.SimulationError("git cannot name the commit, and the record must name it") from None
    return head.stdout.strip(), [line[3:] for line in status.stdout.splitlines()]


def record(command, revision, changed, corner, lib, wire, rows):
    method = (f"The delay of {CELL} from {INPUT} to {OUTPUT} in `{lib}` is compared with a figure worked out from the "
              f"drive current of the extracted cell. The output moves from its rail to half the swing in {STEPS} "
              "equal steps, each at the mean of the DC currents at its two ends, with the input held at its new "
              f"level. The capacitance is the {LOAD * 1e15:g} fF load and the {wire * 1e15:.3g} fF of extracted "
              f"wiring on {OUTPUT}. The table point is the {SLEW * 1e12:g} ps input into {LOAD * 1e15:g} fF. The "
              "hand figure leaves out the drain junctions and the input ramp, so it is expected below the table.")
    state = (f"The checked-out commit was {revision}, with these files changed: {', '.join(changed)}." if changed
             else f"The checked-out commit was {revision}, with no file changed.")
    lines = ["<!-- written by afkeep.char.hand (make handcheck); run it again rather than editing -->",
             f"# Hand check of the {CELL} delay at {corner['name']}", "", textwrap.fill(method, 100), "",
             "Made by this command, on the netlist that `signoff extract signoff/afkeep.toml` writes:", "",
             f"    {command}", "", textwrap.fill(state, 100), "",
             "| Output edge | Hand (ps) | Table (ps) | Hand over table |", "|---|---|---|---|"]
    for edge, worked, table in rows:
        lines.append(f"| {edge} | {worked * 1e12:.1f} | {table * 1e12:.1f} | {worked / table:.3f} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m afkeep.char.hand")
    parser.add_argument("--netlist", default=f"build/extracted/{CELL}.spice")
    parser.add_argument("--lib", default="lib/afkeep_tt.lib")
    parser.add_argument("--out", default="runs/inverter_hand.md")
    parser.add_argument("--work", default="build/hand")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args(argv)
    try:
        known = characterise.corners()
        if args.corner not in known:
            raise characterise.CharacterisationError(f"unknown corner {args.corner}; the limits have "
                                                     f"{', '.join(known)}")
        corner = known[args.corner]
        try:
            text = Path(args.lib).read_text()
        except OSError as error:
            raise liberty.LibertyError(f"{args.lib}: {error.strerror}") from None
        netlist = Path(args.netlist).resolve()
        wire = wire_capacitance(netlist, OUTPUT)
        rows = []
        for edge, kind, level in (("rise", "cell_rise", 0), ("fall", "cell_fall", 1)):
            worked = step_delay(CELL, corner, netlist, {INPUT: level}, OUTPUT, edge == "rise", LOAD,
                                Path(args.work, edge))
            rows.append((edge, worked, tabled(text, kind, args.lib)))
        revision, changed = commit()
    except (characterise.CharacterisationError, liberty.LibertyError, sim.SimulationError) as error:
        print(f"hand: {error}", file=sys.stderr)
        return 1
    command = " ".join(["python -m afkeep.char.hand", "--netlist", args.netlist, "--lib", args.lib,
                        "--out", args.out] + (["--corner", args.corner] if args.corner != "tt" else []))
    write_atomic(args.out, record(command, revision, changed, corner, args.lib, wire, rows))
    print(f"wrote {args.out}")
    for edge, worked, table in rows:
        print(f"{edge}: hand {worked * 1e12:.1f} ps, table {table * 1e12:.1f} ps, ratio {worked / table:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
