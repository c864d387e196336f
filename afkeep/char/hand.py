"""A delay worked out from the drive current and the capacitance of the output, as a check on the tables.

For a step at the input, the output moves from its rail to half the swing at the current that the driving
device gives with its gate at the new input level. The current is taken from DC operating points at a few
output voltages, and the time is the sum of C dV / I over them. The capacitance is the load plus the extracted
wire capacitance on the output; the junction capacitance of the drains and the input ramp are left out, so the
figure comes out below the simulated delay.
"""

import re
from pathlib import Path

from . import sim

STEPS = 6


def wire_capacitance(netlist, net):
    """The sum of the extracted capacitors that touch a net, in farads."""
    total, found = 0.0, False
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if len(words) >= 4 and words[0][0] in "Cc" and net in words[1:3]:
            try:
                total += float(words[3])
            except ValueError:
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


def step_delay(cell, corner, netlist, levels, output, rising, load, folder):
    """Time for the output to go from its rail to half the swing, with the inputs at their new levels."""
    vdd = corner["vdd"]
    start, stop = (0.0, vdd / 2) if rising else (vdd, vdd / 2)
    log = sim.run(deck(cell, corner, netlist, levels, output, start, stop), folder)
    currents = {}
    for line in log.splitlines():
        match = re.fullmatch(rf"current (\d+) ({sim.NUMBER})", line.strip())
        if match:
            currents[int(match.group(1))] = abs(float(match.group(2)))
    if sorted(currents) != list(range(STEPS + 1)) or min(currents.values()) <= 0:
        raise sim.SimulationError(f"{folder}/run.log: {STEPS + 1} drive currents expected, {len(currents)} found")
    capacitance = load + wire_capacitance(netlist, output)
    step = (vdd / 2) / STEPS
    return sum(capacitance * step * 2 / (currents[k] + currents[k + 1]) for k in range(STEPS))
