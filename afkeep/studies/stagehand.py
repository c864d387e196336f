"""The pulldown of X at stage 4 of chain8, worked out from the extracted
afkeep_and2dr_1 with DC operating points and small-signal capacitances in place
of a transient:

    t = (C_X * VDD/2 + C_AB * VDD) / I + (1 - I_edge / I) * t_edge

X falls from its precharged VDD to chain8's 50 % point. C_X is the capacitance
on X and C_AB the coupling from A and B into X, each the mean of AC analyses with
X held at VDD and at VDD/2, and I is the mean of X's discharge current at the same
two levels, with A and B at VDD. chain8 times the term from the inputs' 50 %
crossing, and the inputs still have half their rise to go then. That half is
taken as a ramp of t_edge = C_in * (VDD/2) / I_in, where I_in is the output
inverter of the previous stage (the same cell) driving its output at VDD/2 and
C_in is the net it drives: its own output, A and B of this stage and the bench's
capacitor. During the ramp the pulldown carries only I_edge, its mean current
with the inputs between VDD/2 and VDD.

    python -m afkeep.studies.stagehand [--netlist N] [--header H] [--out DIR]

Run as a signoff command bench, the netlist, header and folder come from
$SIGNOFF_NETLIST, $SIGNOFF_HEADER and $SIGNOFF_DIR.
"""

import argparse
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

from ..files import write_atomic
from . import command_arguments

CELL = "afkeep_and2dr_1"
PORTS = ("A", "A_N", "B", "B_N", "Y", "Y_N", "VDD", "VSS")
BENCH = "benches/chain8.sp"
STAGE = "x4"
RESULT = "stage_hand.txt"

# 1/(2 pi f) is 160 ps, the scale of the term itself, so the charge behind the weak
# restorer and in R's loop, which does not follow X within the term, is left out
FREQUENCY = 1e9

NAMES = ("supply", "i_start", "i_half", "c_x_start", "c_x_half", "c_ab_start", "c_ab_half",
         "i_edge_half", "i_edge_three_quarter", "c_pins", "i_drive", "c_y")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", re.I)
ERROR = re.compile(r"^\s*(error|fatal)\b|error:|simulation\(s\) aborted|timestep too small|no such vector|"
                   r"unable to open|could not find|is not a valid|too (few|many) parameters|singular matrix|"
                   r"iteration limit reached|gmin stepping failed|source stepping failed", re.I)


class StageHandError(ValueError):
    pass


def number(word, where):
    match = NUMBER.fullmatch(word)
    if not match:
        raise StageHandError(f"{where}: cannot read the value {word!r}")
    return float(match[1]) * SCALE.get((match[2] or "").lower(), 1)


def statements(text, source):
    """(line number, words) of each statement, continuation lines joined and comments dropped."""
    found = []
    for count, raw in enumerate(text.splitlines(), 1):
        line = re.sub(r"\s(\$|;).*", "", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not found:
                raise StageHandError(f"{source} line {count}: a continuation with nothing to continue")
            found[-1][1].extend(line[1:].split())
        else:
            found.append((count, line.split()))
    return found


def nodes(words):
    """The nets of one element, by its letter."""
    letter = words[0][0].lower()
    if letter in "crld":
        return words[1:3]
    if letter == "m":
        return words[1:5]
    if letter == "x":
        named = [index for index, word in enumerate(words) if "=" in word]
        end = named[0] if named else len(words)
        return words[1:end - 1]
    return None


def read_cell(text, source, cell=CELL):
    """{"ports", "body": [statement text], "nets", "wiring": farads on X} of the cell's .subckt."""
    inside, body, ports = False, [], None
    for count, words in statements(text, source):
        key = words[0].lower()
        if key == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            inside, ports = True, words[2:]
        elif inside and key == ".ends":
            break
        elif inside:
            if key.startswith("."):
                raise StageHandError(f"{source} line {count}: {words[0]} inside .subckt {cell}")
            body.append((count, words))
    else:
        if inside:
            raise StageHandError(f"{source}: .subckt {cell} has no .ends, so the file is incomplete")
        raise StageHandError(f"{source}: no .subckt {cell}")
    if sorted(port.upper() for port in ports) != sorted(PORTS):
        raise StageHandError(f"{source}: {cell} has the ports {' '.join(ports)}, not {' '.join(PORTS)}")

    nets, wiring = set(), 0.0
    for count, words in body:
        found = nodes(words)
        if not found or len(words) < 3 or words[0][0].lower() == "c" and len(words) < 4:
            raise StageHandError(f"{source} line {count}: cannot read {' '.join(words)!r}")
        nets.update(net.upper() for net in found)
        # with "rc" parasitics X comes in pieces X__n
        on_x = [net for net in found if re.fullmatch(r"X(__\w+)?", net, re.I)]
        if words[0][0].lower() == "c" and on_x:
            wiring += number(words[3], f"{source} line {count}")
    if "X" not in nets:
        raise StageHandError(f"{source}: {cell} has no net X")
    return {"ports": ports, "body": [" ".join(words) for _, words in body], "nets": nets, "wiring": wiring}


def chain_load(text, source, stage=STAGE, cell=CELL):
    """The net on A and B of the stage in a chain deck: {"net", "driver", "load": farads of its capacitors}."""
    instances, elements, control, depth = {}, [], False, 0
    for count, words in statements(text, source):
        key = words[0].lower()
        if count == 1:
            continue
        elif key in (".control", ".endc"):
            control = key == ".control"
        elif control:
            continue
        elif key == ".subckt":
            depth += 1
        elif key == ".ends":
            depth = max(depth - 1, 0)
        # nets inside a subcircuit are its own, whatever their names
        elif depth or key.startswith("."):
            continue
        elif key[0] == "x":
            instances[key] = (count, words)
        else:
            elements.append((count, words))
    if stage.lower() not in instances:
        raise StageHandError(f"{source}: no instance {stage}")
    count, words = instances[stage.lower()]
    if words[-1].lower() != cell.lower() or len(words) != len(PORTS) + 2:
        raise StageHandError(f"{source} line {count}: {stage} is not an instance of {cell} with {len(PORTS)} ports")
    pins = dict(zip(PORTS, (word.lower() for word in words[1:-1])))
    net = pins["A"]
    if pins["B"] != net:
        raise StageHandError(f"{source} line {count}: A and B of {stage} are on different nets")

    drivers = []
    for name, (count, words) in instances.items():
        found = [word.lower() for word in nodes(words)]
        if net not in found:
            continue
        if name == stage.lower():
            if found.count(net) != 2:
                raise StageHandError(f"{source} line {count}: {stage} has more than A and B on {net}")
        elif words[-1].lower() == cell.lower() and len(found) == len(PORTS) and found.index(net) == PORTS.index("Y") \
                and found.count(net) == 1:
            drivers.append(name)
        else:
            raise StageHandError(f"{source} line {count}: {name} loads {net}, and the hand calculation "
                                 f"takes only A and B of {stage} and capacitors as its load")
    if len(drivers) != 1:
        raise StageHandError(f"{source}: {net} has {len(drivers)} drivers of {cell} on Y, not one")

    # the net is looked for in every word, so that a controlled source or an expression that names it is seen too
    named = re.compile(rf"(?<![\w.]){re.escape(net)}(?![\w.])", re.I)
    load = 0.0
    for count, words in elements:
        if not any(named.search(word) for word in words[1:]):
            continue
        ends = [word.lower() for word in words[1:3]]
        if words[0][0].lower() == "c" and len(words) == 4 and ends.count(net) == 1:
            load += number(words[3], f"{source} line {count}")
        else:
            raise StageHandError(f"{source} line {count}: {' '.join(words)!r} is on {net}, and the hand calculation "
                                 f"counts only capacitors from {net} to another node with a bare value")
    return {"net": net, "driver": drivers[0], "load": load}


def deck(cell, header, netlist):
    """An ngspice deck that prints every name in NAMES, with the cell flattened so that X can be held."""
    omega = f"(2 * pi * {FREQUENCY:g})"

    def current(name, source, sign="-"):
        return ["op", f"let {name} = {sign}i({source})", f"print {name}"]

    def capacitance(name, driven, measured, sign="-"):
        lines = [f"alter @{source}[acmag] = 1" for source in driven]
        lines += [f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
                  f"let {name} = {sign}imag({' + '.join(f'i({source})' for source in measured)}) / {omega}",
                  f"print {name}"]
        return lines + [f"alter @{source}[acmag] = 0" for source in driven]

    lines = [f"* stage_hand: generated by afkeep.studies.stagehand from {netlist}",
             f'.include "{header}"', f'.include "{netlist}"', ".csparam supply = {vdd}"]
    lines += cell["body"]
    held = {"A": "{vdd}", "B": "{vdd}", "A_N": "0", "B_N": "0", "Y": "0", "Y_N": "0", "VDD": "{vdd}", "VSS": "0",
            "X": "{vdd}"}
    lines += [f"vhold_{net.lower()} {net} 0 {level}" for net, level in held.items()]
    lines += [".control", "let supply = const.supply", "let half = supply / 2",
              "let three_quarter = supply * 3 / 4", "print supply"]

    # discharge of X with A and B at VDD
    for level, value in (("start", "supply"), ("half", "half")):
        lines += [f"alter vhold_x dc = $&{value}"]
        lines += current(f"i_{level}", "vhold_x")
        lines += capacitance(f"c_x_{level}", ["vhold_x"], ["vhold_x"])
        lines += capacitance(f"c_ab_{level}", ["vhold_a", "vhold_b"], ["vhold_x"], sign="")

    # inputs on their way up, X still at VDD
    lines += ["alter vhold_x dc = $&supply"]
    for level, value in (("half", "half"), ("three_quarter", "three_quarter")):
        lines += [f"alter vhold_a dc = $&{value}", f"alter vhold_b dc = $&{value}"]
        lines += current(f"i_edge_{level}", "vhold_x")
    lines += ["alter vhold_a dc = $&half", "alter vhold_b dc = $&half"]
    lines += capacitance("c_pins", ["vhold_a", "vhold_b"], ["vhold_a", "vhold_b"])

    # the same cell as the driver of the inputs, X low and Y at VDD/2
    lines += ["alter vhold_a dc = $&supply", "alter vhold_b dc = $&supply", "alter vhold_x dc = 0",
              "alter vhold_y dc = $&half"]
    lines += current("i_drive", "vhold_y", sign="")
    lines += capacitance("c_y", ["vhold_y"], ["vhold_y"])
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_log(text, source):
    """{name: value} for every name in NAMES from an ngspice log."""
    for line in text.splitlines():
        if ERROR.search(line):
            raise StageHandError(f"{source}: ngspice: {line.strip()}")
    values = {}
    for name, word in re.findall(r"(?m)^\s*(\w+)\s*=\s*(\S+)\s*$", text):
        if name in NAMES:
            try:
                value = float(word)
            except ValueError:
                raise StageHandError(f"{source}: cannot read {name} = {word}") from None
            if name in values and values[name] != value:
                raise StageHandError(f"{source}: {name} is printed twice, as {values[name]:g} and {value:g}")
            values[name] = value
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise StageHandError(f"{source}: no value for {', '.join(missing)}, so the run is incomplete")
    wrong = [name for name in NAMES if not math.isfinite(values[name])]
    if wrong:
        raise StageHandError(f"{source}: {', '.join(wrong)} is not finite")
    return values


def hand(values, wiring, load):
    """The hand value and its parts, in SI units."""
    supply = values["supply"]
    swing = supply / 2
    if supply <= 0:
        raise StageHandError(f"the supply is {supply:g} V")
    for name, what in (("i_start", "X held at VDD"), ("i_half", "X held at VDD/2")):
        if values[name] <= 0:
            raise StageHandError(f"X does not discharge with {what} and A and B at VDD ({values[name]:g} A)")
    if values["i_drive"] <= 0:
        raise StageHandError(f"the output inverter does not charge Y at VDD/2 ({values['i_drive']:g} A)")
    for name in ("c_pins", "c_y"):
        if values[name] <= 0:
            raise StageHandError(f"{name} is {values[name]:g} F")

    current = (values["i_start"] + values["i_half"]) / 2
    capacitance = (values["c_x_start"] + values["c_x_half"]) / 2
    if capacitance < wiring:
        raise StageHandError(f"the capacitance on X ({capacitance:g} F) is less than its wiring alone ({wiring:g} F)")
    coupling = (values["c_ab_start"] + values["c_ab_half"]) / 2

    # Simpson's rule over the inputs' second half
    edge_current = (values["i_edge_half"] + 4 * values["i_edge_three_quarter"] + values["i_start"]) / 6
    net = values["c_y"] + values["c_pins"] + load
    edge = net * swing / values["i_drive"]

    charge = capacitance * swing + coupling * supply
    time = charge / current + (1 - edge_current / current) * edge
    if time < edge:
        raise StageHandError(f"X reaches VDD/2 ({time * 1e12:.4g} ps) before the inputs end their rise "
                             f"({edge * 1e12:.4g} ps), where the hand calculation does not hold")
    return {"pulldown_x_hand_ps": time * 1e12, "swing_v": swing, "cx_ff": capacitance * 1e15,
            "cx_wiring_ff": wiring * 1e15, "cx_device_ff": (capacitance - wiring) * 1e15,
            "cab_ff": coupling * 1e15, "discharge_ua": current * 1e6, "edge_current_ua": edge_current * 1e6,
            "input_net_ff": net * 1e15, "drive_ua": values["i_drive"] * 1e6, "edge_ps": edge * 1e12}


def run(netlist, header, folder, bench=BENCH, stage=STAGE, ngspice="ngspice"):
    """Runs ngspice in the folder; returns the figures of hand."""
    for label, path in (("netlist", netlist), ("header", header), ("bench", bench)):
        if not path or not Path(path).is_file():
            raise StageHandError(f"{label} {path} does not exist")
    program = shutil.which(ngspice)
    if program is None:
        raise StageHandError(f"{ngspice} is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    script, log, result = folder / "stage_hand.sp", folder / "stage_hand.log", folder / RESULT
    for stale in (script, log, result, folder / (RESULT + ".part")):
        stale.unlink(missing_ok=True)

    cell = read_cell(Path(netlist).read_text(errors="replace"), str(netlist))
    load = chain_load(Path(bench).read_text(errors="replace"), str(bench), stage)
    write_atomic(script, deck(cell, Path(header).resolve(), Path(netlist).resolve()))
    done = subprocess.run([program, "-b", script.name], cwd=folder, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    if done.returncode < 0:
        raise StageHandError(f"ngspice stopped on signal {-done.returncode}, see {log}")
    if done.returncode != 0:
        raise StageHandError(f"ngspice exited with status {done.returncode}, see {log}")

    figures = hand(read_log(log.read_text(), str(log)), cell["wiring"], load["load"])
    text = [f"# generated by afkeep.studies.stagehand from {netlist}",
            f"# input net {load['net']} of {stage} in {bench}, driven by {load['driver']}, "
            f"with {load['load'] * 1e15:.4g} fF of capacitors"]
    text += [f"{name} = {value:.6g}" for name, value in figures.items()]
    write_atomic(result, "\n".join(text) + "\n")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m afkeep.studies.stagehand")
    command_arguments(parser, "build/stage_hand")
    parser.add_argument("--bench", default=BENCH, help="the chain deck whose stage is worked out")
    parser.add_argument("--stage", default=STAGE)
    parser.add_argument("--ngspice", default="ngspice")
    args = parser.parse_args(argv)
    try:
        figures = run(args.netlist, args.header, args.out, args.bench, args.stage, args.ngspice)
    except (OSError, StageHandError) as error:
        print(f"stagehand: {error}", file=sys.stderr)
        return 2
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
