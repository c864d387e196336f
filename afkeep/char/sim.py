"""ngspice decks for the arcs and leakage states of one cell, and the reading of their logs."""

import math
import os
import re
import subprocess
from pathlib import Path

from . import logic

SPICE_FOLDER = "ihp-sg13g2/libs.tech/ngspice"

# measurement thresholds, as shares of the swing
DELAY = 0.5
SLEW = (0.2, 0.8)

# each edge has a window to settle before the next, and leakage is taken over its last nanosecond. The
# keeper-limited fall of Y after A in afkeep_and2dr_1 keeps slowing with the time since A rose (at ss its slew
# is 1.1 % shorter after 5 ns than after 8 ns), so an event keeps 7 ns, 0.3 % off. The pulse generator's runs
# and bias ramps keep 8 ns, because 7 ns saved them no time.
START = 1e-9
EVENT_WINDOW = 7e-9
WINDOW = 8e-9
TAIL = 1e-9

# held to 2 ps because a 10 ps step put the 20 to 80 % time of the fastest edges 15 % high
STEP = 2e-12

EDGE_FIELDS = ("delay_1", "slew_1", "delay_2", "slew_2")
SHARED_FIELDS = ("charge_1", "charge_2", "leak_1", "leak_2", "pin_1", "pin_2", "partner_1", "partner_2")
FIELDS = EDGE_FIELDS + SHARED_FIELDS
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class SimulationError(RuntimeError):
    pass


def kit():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"), SPICE_FOLDER)


def models():
    return kit() / "models"


def osdi():
    return kit() / "osdi/psp103.osdi"


def header(corner):
    process = corner["process"]
    diode = process if process in ("tt", "ss", "ff") else "tt"
    folder = models()
    return "\n".join([
        f".lib {folder}/cornerMOSlv.lib mos_{process}",
        f".lib {folder}/cornerMOShv.lib mos_{process}",
        f".lib {folder}/cornerRES.lib res_typ",
        f".lib {folder}/cornerCAP.lib cap_typ",
        f".lib {folder}/cornerHBT.lib hbt_typ",
        f".lib {folder}/cornerDIO.lib dio_{diode}",
        f".include {folder}/sg13g2_bondpad.lib",
        f".temp {corner['temp']}",
    ])


def ports(netlist, cell):
    """The port order of the cell's subcircuit in an extracted netlist."""
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise SimulationError(f"{netlist}: {error.strerror}") from None
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", text, re.M | re.I)
    if not match:
        raise SimulationError(f"{netlist}: no subcircuit {cell}")
    return match.group(1).split()


def ramp(slew):
    """The 0 to 100 % time of a straight ramp with this 20 to 80 % slew."""
    return slew / (SLEW[1] - SLEW[0])


def instance(cell, order):
    return f"xcell {' '.join(name.lower() for name in order)} {cell}"


def arc_deck(cell, arc, side, corner, netlist, grid, timed=True, hold=None):
    """One ngspice run over the (slew, load) points of one arc in one side state: the related pin rises at
    START and falls one WINDOW later, or hold after the end of its rise where hold is given, and each edge's
    delay, slew, supply charge and input charge are printed. With timed False the output is not measured, and
    its delays and slews print as 0."""
    vdd = corner["vdd"]
    order = ports(netlist, cell.name)
    related, partner = arc.related.lower(), cell.partner(arc.related)

    def turn_time(slew):
        return START + WINDOW if hold is None else START + ramp(slew) + hold

    if hold is None:
        turn, turned = f"{START + WINDOW:g}", f"{{{START + WINDOW:g}+ramp}}"
    else:
        turn, turned = f"{{{START + hold:g}+ramp}}", f"{{{START + hold:g}+2*ramp}}"
    rise = f"pwl(0 0 {START:g} 0 {{{START:g}+ramp}} {vdd} {turn} {vdd} {turned} 0)"
    fall = f"pwl(0 {vdd} {START:g} {vdd} {{{START:g}+ramp}} 0 {turn} 0 {turned} {vdd})"
    lines = [f"* afkeep.char: {cell.name} {arc.related} to {arc.output} at {corner['name']}", header(corner),
             f".param ramp={ramp(grid[0][0]):g} load={grid[0][1]:g}", f'.include "{netlist}"',
             instance(cell.name, order),
             f"vvdd vdd 0 {vdd}", "vvss vss 0 0", f"vpin {related} 0 {rise}"]
    if partner:
        lines.append(f"vpartner {partner.lower()} 0 {fall}")
    for pin, value in side.items():
        lines.append(f"vside_{pin.lower()} {pin.lower()} 0 {vdd if value else 0}")
    lines.append(f"cload {arc.output.lower()} 0 {{load}}")

    half, low, high = DELAY * vdd, SLEW[0] * vdd, SLEW[1] * vdd
    first, second = ("rise", "fall") if arc.sense == "positive_unate" else ("fall", "rise")
    out = f"v({arc.output.lower()})"

    def slew(name, edge, after):
        start, stop = (low, high) if edge == "rise" else (high, low)
        return (f"meas tran {name} trig {out} val={start:g} td={after:g} {edge}=1 "
                f"targ {out} val={stop:g} td={after:g} {edge}=1")

    control = [".control"]
    for number, (slew_value, load) in enumerate(grid):
        middle = turn_time(slew_value)
        end = middle + WINDOW
        control += [
            f"alterparam ramp = {ramp(slew_value):g}", f"alterparam load = {load:g}", "reset",
            f"tran 1p {end:g} 0 {STEP:g}",
        ]
        if timed:
            control += [
                f"meas tran in_1 when v({related})={half:g} rise=1",
                f"meas tran in_2 when v({related})={half:g} fall=1",
                f"meas tran out_1 when {out}={half:g} td={START:g} {first}=1",
                f"meas tran out_2 when {out}={half:g} td={middle:g} {second}=1",
                slew("slew_1", first, START), slew("slew_2", second, middle),
                "let delay_1 = out_1 - in_1", "let delay_2 = out_2 - in_2",
            ]
        else:
            control += [f"let {name} = 0" for name in ("delay_1", "delay_2", "slew_1", "slew_2")]
        control += charges(middle, end, partner)
        control += [f"echo point {number} " + " ".join(f"$&{name}" for name in FIELDS), "destroy all"]
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def charges(middle, end, partner):
    """Measures of the supply's charge and settled current and of each input source's charge, for both edges."""
    found = [
        f"meas tran charge_1 integ i(vvdd) from={START:g} to={middle:g}",
        f"meas tran charge_2 integ i(vvdd) from={middle:g} to={end:g}",
        f"meas tran leak_1 avg i(vvdd) from={middle - TAIL:g} to={middle:g}",
        f"meas tran leak_2 avg i(vvdd) from={end - TAIL:g} to={end:g}",
        f"meas tran pin_1 integ i(vpin) from={START:g} to={middle:g}",
        f"meas tran pin_2 integ i(vpin) from={middle:g} to={end:g}",
    ]
    if partner:
        return found + [f"meas tran partner_1 integ i(vpartner) from={START:g} to={middle:g}",
                        f"meas tran partner_2 integ i(vpartner) from={middle:g} to={end:g}"]
    return found + ["let partner_1 = 0", "let partner_2 = 0"]


def suffix(output):
    return output.lower()


def event_deck(cell, pin, side, moves, corner, netlist, grid):
    """One ngspice run over the (slew, load) points of one event: pin rises at START with its partner falling,
    both turn back one EVENT_WINDOW later, the side pins hold their levels and every output carries the point's load.
    moves gives each output that the event switches and its edge after the rise; each of them has its delay
    and slew printed on an edge line, and the charges that they share on a point line."""
    vdd = corner["vdd"]
    order = ports(netlist, cell.name)
    partner = cell.partner(pin)
    turn = START + EVENT_WINDOW
    rise = f"pwl(0 0 {START:g} 0 {{{START:g}+ramp}} {vdd} {turn:g} {vdd} {{{turn:g}+ramp}} 0)"
    fall = f"pwl(0 {vdd} {START:g} {vdd} {{{START:g}+ramp}} 0 {turn:g} 0 {{{turn:g}+ramp}} {vdd})"
    condition = f" when {logic.when(side)}" if side else ""
    lines = [f"* afkeep.char: {cell.name} {pin} rising{condition} at {corner['name']}", header(corner),
             f".param ramp={ramp(grid[0][0]):g} load={grid[0][1]:g}", f'.include "{netlist}"',
             instance(cell.name, order), f"vvdd vdd 0 {vdd}", "vvss vss 0 0", f"vpin {pin.lower()} 0 {rise}"]
    if partner:
        lines.append(f"vpartner {partner.lower()} 0 {fall}")
    for name, value in side.items():
        lines.append(f"vside_{name.lower()} {name.lower()} 0 {vdd if value else 0}")
    lines += [f"cload_{suffix(output)} {output.lower()} 0 {{load}}" for output in cell.outputs]

    half, low, high = DELAY * vdd, SLEW[0] * vdd, SLEW[1] * vdd
    end = turn + EVENT_WINDOW
    control = [".control"]
    for number, (slew_value, load) in enumerate(grid):
        control += [f"alterparam ramp = {ramp(slew_value):g}", f"alterparam load = {load:g}", "reset",
                    f"tran 1p {end:g} 0 {STEP:g}",
                    f"meas tran in_1 when v({pin.lower()})={half:g} rise=1",
                    f"meas tran in_2 when v({pin.lower()})={half:g} fall=1"]
        for output, first in moves.items():
            second = "fall" if first == "rise" else "rise"
            name, out = suffix(output), f"v({output.lower()})"
            for edge_number, edge, after in ((1, first, START), (2, second, turn)):
                start, stop = (low, high) if edge == "rise" else (high, low)
                control += [f"meas tran out_{edge_number}_{name} when {out}={half:g} td={after:g} {edge}=1",
                            f"meas tran slew_{edge_number}_{name} trig {out} val={start:g} td={after:g} {edge}=1 "
                            f"targ {out} val={stop:g} td={after:g} {edge}=1",
                            f"let delay_{edge_number}_{name} = out_{edge_number}_{name} - in_{edge_number}"]
        control += charges(turn, end, partner)
        control.append(f"echo point {number} " + " ".join(f"$&{field}" for field in SHARED_FIELDS))
        for output in moves:
            control.append(f"echo edge {number} {output} "
                           + " ".join(f"$&{field}_{suffix(output)}" for field in EDGE_FIELDS))
        control.append("destroy all")
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def leakage_deck(cell, corner, netlist, held, bias=None):
    """One ngspice run that finds the operating point of each input state in held and prints the power that the
    sources deliver; bias holds the pins of no function, such as VPW, at 0 or 1 throughout."""
    vdd = corner["vdd"]
    bias = bias or {}
    order = ports(netlist, cell.name)
    lines = [f"* afkeep.char: {cell.name} leakage at {corner['name']}", header(corner), f'.include "{netlist}"',
             instance(cell.name, order), f"vvdd vdd 0 {vdd}", "vvss vss 0 0"]
    lines += [f"vin_{pin.lower()} {pin.lower()} 0 dc 0" for pin in cell.inputs]
    lines += [f"vin_{pin.lower()} {pin.lower()} 0 dc {vdd if value else 0}" for pin, value in bias.items()]
    control = [".control"]
    for number, levels in enumerate(held):
        control += [f"alter vin_{pin.lower()} dc = {vdd if value else 0}" for pin, value in levels.items()]
        # every source at VDD, inputs too, so that gate and junction leakage are counted as signoff counts them
        high = [pin for pin, value in {**levels, **bias}.items() if value]
        drawn = " + ".join(["i(vvdd)"] + [f"i(vin_{pin.lower()})" for pin in high])
        control += ["op", f"let power = -{vdd} * ({drawn})", f"echo state {number} $&power", "destroy all"]
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def bias_deck(cell, pin, corner, netlist, held, slew):
    """One ngspice run that ramps a bias pin up at START and down one WINDOW later over the ramp of this slew,
    once for each state of held, and prints the charge that its source gives on each edge. Each state is set
    with alter before a reset, and in ngspice-45 reset undoes the alter, so every ramp runs with the inputs at
    the 0 V of their sources as written: for afkeep_pulse_1, with A low."""
    vdd = corner["vdd"]
    order = ports(netlist, cell.name)
    source = f"vbias_{pin.lower()}"
    wave = (f"pwl(0 0 {START:g} 0 {START + ramp(slew):g} {vdd} {START + WINDOW:g} {vdd} "
            f"{START + WINDOW + ramp(slew):g} 0)")
    lines = [f"* afkeep.char: {cell.name} {pin} charge at {corner['name']}", header(corner),
             f'.include "{netlist}"', instance(cell.name, order), f"vvdd vdd 0 {vdd}", "vvss vss 0 0",
             f"{source} {pin.lower()} 0 {wave}"]
    lines += [f"vin_{name.lower()} {name.lower()} 0 dc 0" for name in cell.inputs]
    end = START + 2 * WINDOW
    control = [".control"]
    for number, levels in enumerate(held):
        control += [f"alter vin_{name.lower()} dc = {vdd if value else 0}" for name, value in levels.items()]
        control += ["reset", f"tran 1p {end:g} 0 {STEP:g}",
                    f"meas tran charge_1 integ i({source}) from={START:g} to={START + WINDOW:g}",
                    f"meas tran charge_2 integ i({source}) from={START + WINDOW:g} to={end:g}",
                    f"echo bias {number} $&charge_1 $&charge_2", "destroy all"]
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def run(deck, folder):
    """Run a deck in its own folder, with one thread, and return the log."""
    for path in (models(), osdi()):
        if not path.exists():
            raise SimulationError(f"{path}: not found; PDK_ROOT must name the folder that holds ihp-sg13g2")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(f"osdi '{osdi()}'\nset num_threads=1\n")
    (folder / "deck.sp").write_text(deck)
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise SimulationError("ngspice is not installed") from None
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"{folder / 'run.log'}: ngspice exited with {result.returncode}")
    return log


def failed(log, source, names=None):
    """Stop on a failed measure, naming the output that names (measure: output) gives for it."""
    for line in log.splitlines():
        if "failed" in line.lower() and "meas" in line.lower():
            measure = re.search(r"\bmeas\s+tran\s+(\w+)", line, re.I)
            output = (names or {}).get(measure.group(1).lower()) if measure else None
            what = f"a measurement of {output}" if output else "a measurement"
            raise SimulationError(f"{source}: {what} failed: {line.strip()}")


def points(log, source, grid):
    """{(slew, load): {field: value}} from an arc run; every point must be there and every figure a number."""
    failed(log, source)
    found = {}
    for line in log.splitlines():
        if not line.startswith("point"):
            continue
        words = line.split()
        if len(words) < 2 or not re.fullmatch(r"\d+", words[1]):
            raise SimulationError(f"{source}: cannot read {line.strip()!r}")
        values = figures(words[2:], FIELDS, line, source)
        if int(words[1]) >= len(grid):
            raise SimulationError(f"{source}: point {words[1]} is not on the grid")
        found[grid[int(words[1])]] = values
    missing = [point for point in grid if point not in found]
    if missing:
        raise SimulationError(f"{source}: no result for {len(missing)} grid points, first slew {missing[0][0]:g} s "
                              f"and load {missing[0][1]:g} F")
    return found


def events(log, source, grid, outputs):
    """{(slew, load): {field: value}} from an event run, with the shared fields under their names and each
    output's delays and slews as "delay_1 Y" and so on; every output must have every point."""
    failed(log, source, {f"{kind}_{number}_{suffix(output)}": output
                         for output in outputs for kind in ("out", "slew") for number in (1, 2)})
    shared = {}
    edges = {output: {} for output in outputs}
    for line in log.splitlines():
        words = line.split()
        if not words or words[0] not in ("point", "edge"):
            continue
        if len(words) < 2 or not re.fullmatch(r"\d+", words[1]):
            raise SimulationError(f"{source}: cannot read {line.strip()!r}")
        number = int(words[1])
        if number >= len(grid):
            raise SimulationError(f"{source}: point {number} is not on the grid")
        if words[0] == "point":
            shared[grid[number]] = figures(words[2:], SHARED_FIELDS, line, source)
            continue
        if len(words) < 3 or words[2] not in edges:
            raise SimulationError(f"{source}: cannot read {line.strip()!r}")
        output = words[2]
        if len(words) != 3 + len(EDGE_FIELDS):
            raise SimulationError(f"{source}: {output} lacks a measure at point {number}: {line.strip()!r}")
        edges[output][grid[number]] = figures(words[3:], EDGE_FIELDS, line, source)
    for name, found in [("the shared charges", shared), *edges.items()]:
        missing = [point for point in grid if point not in found]
        if missing:
            raise SimulationError(f"{source}: no result for {name} at {len(missing)} grid points, first slew "
                                  f"{missing[0][0]:g} s and load {missing[0][1]:g} F")
    run = {}
    for point in grid:
        run[point] = dict(shared[point])
        for output in outputs:
            run[point].update({f"{field} {output}": value for field, value in edges[output][point].items()})
    return run


def figures(words, fields, line, source):
    if len(words) != len(fields) or not all(re.fullmatch(NUMBER, word) for word in words):
        raise SimulationError(f"{source}: cannot read {line.strip()!r}")
    values = dict(zip(fields, (float(word) for word in words)))
    if not all(math.isfinite(value) for value in values.values()):
        raise SimulationError(f"{source}: a figure is not finite in {line.strip()!r}")
    return values


def bias_charges(log, source, count):
    """(rise, fall) charge of a bias pin's source in each held state, in coulombs, as the source gives them."""
    failed(log, source)
    found = {}
    for line in log.splitlines():
        if line.startswith("bias"):
            words = line.split()
            if (len(words) != 4 or not re.fullmatch(r"\d+", words[1])
                    or not all(re.fullmatch(NUMBER, word) for word in words[2:])):
                raise SimulationError(f"{source}: cannot read {line.strip()!r}")
            found[int(words[1])] = (float(words[2]), float(words[3]))
    if sorted(found) != list(range(count)):
        raise SimulationError(f"{source}: {count} bias charges expected, {len(found)} found")
    return [found[number] for number in range(count)]


def states(log, source, count):
    """The leakage power of each state, in watts."""
    found = {}
    for line in log.splitlines():
        if line.startswith("state"):
            words = line.split()
            if len(words) != 3 or not re.fullmatch(NUMBER, words[2]):
                raise SimulationError(f"{source}: cannot read {line.strip()!r}")
            found[int(words[1])] = float(words[2])
    if sorted(found) != list(range(count)):
        raise SimulationError(f"{source}: {count} leakage states expected, {len(found)} found")
    return found
