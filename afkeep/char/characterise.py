"""Characterise cells on their extracted netlists and write one Liberty file for each corner.

    python -m afkeep.char [--netlists build/extracted] [--out build/char] [--lib build/lib] [--jobs 2]
                          [--corners tt,ss] [--kit] [CELL ...]

Run `signoff extract signoff/afkeep.toml` first. With --kit, the kit cells of the comparison are characterised
the same way into kit_CORNER.lib.
"""

import argparse
import shutil
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import cells as library
from .. import template as t
from ..cells import pulse
from . import liberty, logic, sim, tables
from ..files import write_atomic

SLEWS = [0.02e-9, 0.06e-9, 0.15e-9, 0.4e-9, 1.0e-9]
LOADS = [0.001e-12, 0.004e-12, 0.01e-12, 0.025e-12, 0.06e-12]
LIMITS = ("signoff/afkeep.limits.toml", "signoff/hardening.limits.toml")

# kit cells of the comparison: inputs, functions and area (um2) from the kit's Liberty
KIT = {
    "sg13g2_inv_1": (["A"], {"Y": "!A"}, 5.4432),
    "sg13g2_and2_1": (["A", "B"], {"X": "A&B"}, 9.072),
    "sg13g2_xor2_1": (["A", "B"], {"X": "A^B"}, 14.5152),
}

# the meaning of each bias pin of a pulse cell, as its Liberty pin states it
BIAS = {"VPW": "analog bias of the pulse width, 0.6 V to VDD, not a logic input"}

# A falls this long after the end of its rise in that run, because even with the bias at 0 V the feedback
# node of afkeep_pulse_1 leaks down at fs and ends the pulse on its own about 4 ns after A rises
PULSE_HOLD = 1.5e-9

PULSE_NOTES = (
    "Y pulses once on each rise of A, and the function is its level while A is shorter than the pulse",
    "cell_rise is the leading edge of the pulse after A rises and stays high, cell_fall the fall of Y after A falls",
    f"delays and slews are taken with VPW at 0 V and A high for {PULSE_HOLD / 1e-9:g} ns after its rise, so that "
    "the feedback node never ends the pulse first",
    "energy, the capacitance of A and leakage are taken with VPW at VDD, and rise_power covers the whole pulse",
    "dont_use, so that synthesis and buffering never take the pulse generator for a buffer",
)


class CharacterisationError(RuntimeError):
    pass


def corners(paths=LIMITS):
    """The corners of the limits files, by name; a corner named twice must be the same."""
    found = {}
    for path in paths:
        try:
            with open(path, "rb") as handle:
                data = tomllib.load(handle)
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise CharacterisationError(f"{path}: {error}") from None
        for corner in data.get("corner", []):
            try:
                values = {key: corner[key] for key in ("name", "process", "vdd", "temp")}
            except KeyError as error:
                name = corner.get("name", "?")
                raise CharacterisationError(f"{path}: corner {name} has no {error.args[0]}") from None
            if found.get(values["name"], values) != values:
                raise CharacterisationError(f"{path}: corner {values['name']} differs from another limits file")
            found[values["name"]] = values
    if not found:
        raise CharacterisationError(f"{', '.join(paths)}: no corner")
    return found


def described(name):
    """(Cell, area in um2) of an Afkeep cell with logic, or of a kit cell of the comparison."""
    if name in KIT:
        inputs, functions, area = KIT[name]
        return logic.Cell(name, inputs, functions), area
    try:
        cell = library.get(name)
    except library.UnknownCell as error:
        raise CharacterisationError(str(error)) from None
    area = round(cell.sites * t.SITE_WIDTH * t.HEIGHT, 4)
    if not cell.outputs:
        return None, area
    inputs = [pin for pin in cell.inputs if pin not in bias_pins(cell)]
    return logic.Cell(name, inputs, dict(cell.outputs), logic.pairs(cell.legal)), area


def bias_pins(cell):
    """The inputs of a pulse cell that no function names, such as VPW; they set the pulse and carry no logic."""
    if cell.kind != "pulse":
        return []
    named = set().union(*(logic.pins(logic.parse(text)) for text in cell.outputs.values()))
    found = [pin for pin in cell.inputs if pin not in named]
    unstated = [pin for pin in found if pin not in BIAS]
    if unstated:
        raise CharacterisationError(f"{cell.name}: bias pin {', '.join(unstated)} has no meaning in "
                                    "afkeep.char.characterise.BIAS")
    return found


def arc_name(arc):
    condition = "_".join(f"{pin}{value}" for pin, value in arc.sides[0].items()) if arc.when else ""
    return f"{arc.related}_{arc.output}" + (f"_when_{condition}" if condition else "")


def first_rail(cell, pin):
    """The pin that an event drives up: the first rail of the pin's pair, or the pin itself."""
    return cell.partner(pin) if pin in cell.pairs.values() else pin


def event(cell, arc, side):
    """The event that gives an arc in one of its side states: the pin that it drives up and the side state's
    items."""
    return first_rail(cell, arc.related), tuple(side.items())


def events(cell, arcs):
    """{event: [arc]}: the arcs that each event gives. An event drives the first rail of a pair, or an unpaired
    pin, up and back down in one side state; an arc from a pair's second rail is its first rail's event seen
    from the other side (mirrored)."""
    found = {}
    for arc in arcs:
        for side in arc.sides:
            found.setdefault(event(cell, arc, side), []).append(arc)
    return found


def event_name(key):
    pin, side = key
    return "_".join([pin, *(f"{name}{value}" for name, value in side)])


def moves(cell, key):
    """{output: its edge after the event's rise} of each output that the event switches."""
    pin, side = key
    before, after = dict(side, **{pin: 0}), dict(side, **{pin: 1})
    partner = cell.partner(pin)
    if partner:
        before[partner], after[partner] = 1, 0
    found = {}
    for output, tree in cell.trees.items():
        low, high = logic.evaluate(tree, before), logic.evaluate(tree, after)
        if low != high:
            found[output] = "rise" if high else "fall"
    return found


def mirrored(cell, arc):
    return arc.related != first_rail(cell, arc.related)


def view(run, output):
    """An event run as one output's arc sees it: that output's delays and slews with the shared charges."""
    return {point: {name: values[name if name in sim.SHARED_FIELDS else f"{name} {output}"] for name in sim.FIELDS}
            for point, values in run.items()}


def swapped(run):
    """A run seen from the partner's side: its rise is the run's fall, and the two sources trade places."""
    turned = {}
    for point, values in run.items():
        turned[point] = {name: values[name[:-1] + ("2" if name.endswith("1") else "1")]
                         for name in values if name[-2:] in ("_1", "_2") and not name.startswith(("pin", "partner"))}
        turned[point].update(pin_1=values["partner_2"], pin_2=values["partner_1"],
                             partner_1=values["pin_2"], partner_2=values["pin_1"])
    return turned


def sharing(cell, grouped, arc, side):
    """How an arc shares the edges of its event. The energy of an edge is what the supply gives over the edge's
    window, less the settled leakage and the charge of every load that rises in that edge, divided evenly
    among the arcs of the same related pin that the edge switches; an arc from a second rail sees the edges
    swapped."""
    key = event(cell, arc, side)
    edges = moves(cell, key).values()
    rising = (sum(edge == "rise" for edge in edges), sum(edge == "fall" for edge in edges))
    if mirrored(cell, arc):
        rising = rising[::-1]
    return tables.Sharing(rising, sum(other.related == arc.related for other in grouped[key]))


def simulate(cell, corner, netlist, out, jobs):
    """One run for each event over the grid of every arc that it gives, then one more round on the points
    added where an arc's delay bends; returns [(arc, Tables, runs)], the leakage of each legal state and that
    of the spacer of a dual-rail cell."""
    arcs = cell.arcs()
    grouped = events(cell, arcs)

    def grid(key, points, round_):
        folder = Path(out, corner["name"], cell.name, f"{event_name(key)}_{round_}")
        switched = moves(cell, key)
        deck = sim.event_deck(cell, key[0], dict(key[1]), switched, corner, netlist, points)
        return sim.events(sim.run(deck, folder), folder / "run.log", points, list(switched))

    def side_runs(arc):
        found = []
        for side in arc.sides:
            run = view(runs[event(cell, arc, side)], arc.output)
            found.append(swapped(run) if mirrored(cell, arc) else run)
        return found

    indexes = {arc_name(arc): (list(SLEWS), list(LOADS)) for arc in arcs}
    runs = {key: {} for key in grouped}
    made = {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for round_ in (0, 1):
            futures = {}
            for key, members in grouped.items():
                wanted = []
                for arc in members:
                    slews, loads = indexes[arc_name(arc)]
                    wanted += [(slew, load) for slew in slews for load in loads
                               if (slew, load) not in runs[key] and (slew, load) not in wanted]
                if wanted:
                    futures[key] = pool.submit(grid, key, wanted, round_)
            for key, future in futures.items():
                runs[key].update(future.result())
            for arc in arcs:
                name = arc_name(arc)
                shares = [sharing(cell, grouped, arc, side) for side in arc.sides]
                made[name] = tables.build(arc.sense, side_runs(arc), *indexes[name], corner["vdd"],
                                          sim.EVENT_WINDOW, shares)
                if round_ == 0:
                    extra_slews, extra_loads = tables.refine(made[name])
                    indexes[name] = (sorted(set(indexes[name][0]) | set(extra_slews)),
                                     sorted(set(indexes[name][1]) | set(extra_loads)))
        folder = Path(out, corner["name"], cell.name, "leakage")
        held = cell.states() + ([cell.spacer()] if cell.pairs else [])
        log = pool.submit(sim.run, sim.leakage_deck(cell, corner, netlist, held), folder).result()
    powers = sim.states(log, folder / "run.log", len(held))
    leakage = [(logic.when(levels), powers[number]) for number, levels in enumerate(held)]
    spacer = leakage.pop() if cell.pairs else None
    return [(arc, made[arc_name(arc)], side_runs(arc)) for arc in arcs], leakage, spacer


def merged(held, working):
    """A point of a pulse cell: its edges from the run with the bias at 0 V, its charges from the run at the
    working bias."""
    return {name: (held if name in sim.EDGE_FIELDS else working)[name] for name in sim.FIELDS}


def simulate_pulse(cell, bias, corner, netlist, out, jobs):
    """Grid runs of a pulse cell's one arc with its bias pins at 0 V and at VDD, a second round on the points
    added where a delay bends, its leakage at VDD on the bias and the capacitance of each bias pin; returns
    [(arc, Tables, [merged run])], the leakage of each state and {bias pin: (rise, fall)}."""
    arcs = cell.arcs()
    if len(arcs) != 1 or arcs[0].sense != "positive_unate":
        raise CharacterisationError(f"{cell.name}: a pulse cell needs exactly one positive arc, it has "
                                    f"{', '.join(f'{arc.related} to {arc.output} {arc.sense}' for arc in arcs)}")
    (arc,) = arcs
    sides = {"held": {pin: 0 for pin in bias}, "working": {pin: 1 for pin in bias}}

    def grid(name, points, round_):
        folder = Path(out, corner["name"], cell.name, f"{arc_name(arc)}_{name}_{round_}")
        timed = name == "held"
        deck = sim.arc_deck(cell, arc, sides[name], corner, netlist, points, timed, PULSE_HOLD if timed else None)
        return sim.points(sim.run(deck, folder), folder / "run.log", points)

    slews, loads = list(SLEWS), list(LOADS)
    runs = {name: {} for name in sides}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for round_ in (0, 1):
            wanted = [(slew, load) for slew in slews for load in loads if (slew, load) not in runs["held"]]
            if wanted:
                futures = {name: pool.submit(grid, name, wanted, round_) for name in sides}
                for name, future in futures.items():
                    runs[name].update(future.result())
            run = {point: merged(runs["held"][point], runs["working"][point]) for point in runs["held"]}
            made = tables.build(arc.sense, [run], slews, loads, corner["vdd"], sim.WINDOW)
            if round_ == 0:
                extra_slews, extra_loads = tables.refine(made)
                slews, loads = sorted(set(slews) | set(extra_slews)), sorted(set(loads) | set(extra_loads))
        held = cell.states()
        folder = Path(out, corner["name"], cell.name, "leakage")
        leaking = pool.submit(sim.run, sim.leakage_deck(cell, corner, netlist, held, sides["working"]), folder)
        folders = {pin: Path(out, corner["name"], cell.name, f"bias_{pin}") for pin in bias}
        charging = {pin: pool.submit(sim.run, sim.bias_deck(cell, pin, corner, netlist, held, SLEWS[1]),
                                     folders[pin]) for pin in bias}
        powers = sim.states(leaking.result(), folder / "run.log", len(held))
        charges = {pin: sim.bias_charges(future.result(), folders[pin] / "run.log", len(held))
                   for pin, future in charging.items()}
    leakage = [(logic.when(levels), powers[number]) for number, levels in enumerate(held)]
    return [(arc, made, [run])], leakage, bias_capacitances(cell.name, charges, corner["vdd"])


def bias_capacitances(name, charges, vdd):
    """{pin: (rise, fall)} of each bias pin, the largest over the held input states."""
    found = {}
    for pin, states in charges.items():
        rise, fall = max(-charge / vdd for charge, _ in states), max(charge / vdd for _, charge in states)
        if min(rise, fall) <= 0:
            raise CharacterisationError(f"{name}: no charge measured on the bias pin {pin}")
        found[pin] = (rise, fall)
    return found


def capacitances(cell, found, vdd):
    caps = {pin: (0.0, 0.0) for pin in cell.inputs}
    for arc, _, runs in found:
        related, partner = tables.pin_charge(runs, vdd, SLEWS[1], LOADS[0])
        caps[arc.related] = tuple(max(a, b) for a, b in zip(caps[arc.related], related))
        other = cell.partner(arc.related)
        if other:
            caps[other] = tuple(max(a, b) for a, b in zip(caps[other], partner))
    missing = [pin for pin, value in caps.items() if min(value) <= 0]
    if missing:
        raise CharacterisationError(f"{cell.name}: no input charge measured on {', '.join(missing)}")
    return caps


def characterise(names, corner, netlists, out, jobs):
    """Liberty lines of each named cell at one corner."""
    groups = []
    for name in names:
        cell, area = described(name)
        if cell is None:
            groups.append(liberty.physical(name, area, filler="fill" in name))
            continue
        netlist = Path(netlists, f"{name}.spice").resolve()
        if not netlist.exists():
            raise CharacterisationError(f"{netlist}: no extracted netlist; run signoff extract first")
        functions = {output: logic.liberty(tree) for output, tree in cell.trees.items()}
        if name in library.CELLS and library.get(name).kind == "pulse":
            bias = bias_pins(library.get(name))
            found, leakage, bias_caps = simulate_pulse(cell, bias, corner, netlist, out, jobs)
            caps = {**capacitances(cell, found, corner["vdd"]), **bias_caps}
            groups.append(liberty.cell(name, area, functions, cell.inputs, caps,
                                       [(arc, made) for arc, made, _ in found], leakage, notes=PULSE_NOTES,
                                       widths={pin: pulse.MIN_A_WIDTH for pin in cell.inputs},
                                       bias={pin: BIAS[pin] for pin in bias}, dont_use=True))
            continue
        found, leakage, spacer = simulate(cell, corner, netlist, out, jobs)
        groups.append(liberty.cell(name, area, functions, cell.inputs, capacitances(cell, found, corner["vdd"]),
                                   [(arc, made) for arc, made, _ in found], leakage, spacer))
    return groups


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m afkeep.char")
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--out", default="build/char")
    parser.add_argument("--lib", default="build/lib")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--corners", default="tt,ss")
    parser.add_argument("--limits", default=",".join(LIMITS))
    parser.add_argument("--kit", action="store_true")
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args(argv)
    try:
        known = corners(args.limits.split(","))
        chosen = args.corners.split(",")
        unknown = [name for name in chosen if name not in known]
        if unknown:
            raise CharacterisationError(f"unknown corner {', '.join(unknown)}; {args.limits} has {', '.join(known)}")
        names = args.cells or (list(KIT) if args.kit else list(library.CELLS))
        for name in names:
            described(name)
        if shutil.which("ngspice") is None:
            raise CharacterisationError("ngspice is not installed")
        texts = {}
        for corner in chosen:
            groups = characterise(names, known[corner], args.netlists, args.out, args.jobs)
            prefix = "kit" if args.kit else "afkeep"
            head = liberty.header(f"{prefix}_{corner}", known[corner], SLEWS[-1],
                                  f"the netlists of signoff extract at {corner}")
            texts[Path(args.lib, f"{prefix}_{corner}.lib")] = liberty.library(head, groups)
    except (CharacterisationError, liberty.LibertyError, logic.LogicError, sim.SimulationError,
            tables.TableError) as error:
        print(f"char: {error}", file=sys.stderr)
        return 1
    for path, text in texts.items():
        write_atomic(path, text)
        print(f"wrote {path}")
    return 0
