"""Liberty tables from the grid runs of an arc: the slowest side state, energies, pin charge and bends."""

from dataclasses import dataclass, field

# a point whose delay is further than this from the line through its neighbours marks a bend
BEND_SHARE = 0.05
BEND_FLOOR = 2e-12
# points added to each index of an arc, at most
ADDED = 2


class TableError(ValueError):
    pass


@dataclass
class Tables:
    slews: list
    loads: list
    rise: list = field(default_factory=list)
    rise_transition: list = field(default_factory=list)
    fall: list = field(default_factory=list)
    fall_transition: list = field(default_factory=list)
    rise_energy: list = field(default_factory=list)
    fall_energy: list = field(default_factory=list)
    sides: list = field(default_factory=list)


def edges(sense):
    """The output edge after the related pin's rise (field suffix 1) and after its fall (2)."""
    return ("rise", "fall") if sense == "positive_unate" else ("fall", "rise")


def energy(point, number, risen, vdd, window, share=1):
    """Energy of one edge from the supply, less its settled leakage and the charge that the supply puts on the
    loads that rise in it (risen, their capacitance), divided among share arcs."""
    drawn = -vdd * point[f"charge_{number}"] + vdd * point[f"leak_{number}"] * window
    return (drawn - risen * vdd * vdd) / share


@dataclass(frozen=True)
class Sharing:
    """The loaded outputs that rise in edges 1 and 2 of a run, and the arcs of the related pin among which its
    energy is divided."""
    rising: tuple
    arcs: int = 1


def alone(sense):
    """The sharing of a run that loads and switches only the arc's own output."""
    return Sharing(tuple(int(edge == "rise") for edge in edges(sense)))


def build(sense, runs, slews, loads, vdd, window, sharing=None):
    """runs holds one {(i, j): point} for each side state, and sharing one Sharing for each (by default the
    arc's output alone); each edge takes, at every point, the side state with the longest delay, and its slew
    and energy with it."""
    if not runs:
        raise TableError("no side state was simulated")
    sharing = sharing or [alone(sense)] * len(runs)
    if len(sharing) != len(runs):
        raise TableError(f"{len(runs)} side states and {len(sharing)} sharings")
    tables = Tables(list(slews), list(loads))
    for number, edge in enumerate(edges(sense), start=1):
        delays, slews_out, energies, chosen = [], [], [], []
        for i in range(len(slews)):
            row_delay, row_slew, row_energy, row_side = [], [], [], []
            for j, load in enumerate(loads):
                candidates = []
                for side, run in enumerate(runs):
                    if (slews[i], load) not in run:
                        raise TableError(f"side state {side} has no point at slew {slews[i]:g} and load {load:g}")
                    candidates.append((run[slews[i], load][f"delay_{number}"], side))
                delay, side = max(candidates)
                point = runs[side][slews[i], load]
                if delay <= 0 or point[f"slew_{number}"] <= 0:
                    raise TableError(f"{edge} at slew {slews[i]:g} and load {load:g}: delay {delay:g} and slew "
                                     f"{point[f'slew_{number}']:g} must be positive")
                if delay + point[f"slew_{number}"] > window / 2:
                    raise TableError(f"{edge} at slew {slews[i]:g} and load {load:g}: the edge takes {delay:g} s "
                                     f"and does not settle within half of the {window:g} s window")
                row_delay.append(delay)
                row_slew.append(point[f"slew_{number}"])
                shared = sharing[side]
                row_energy.append(energy(point, number, shared.rising[number - 1] * load, vdd, window,
                                         shared.arcs))
                row_side.append(side)
            delays.append(row_delay)
            slews_out.append(row_slew)
            energies.append(row_energy)
            chosen.append(row_side)
        setattr(tables, edge, delays)
        setattr(tables, f"{edge}_transition", slews_out)
        setattr(tables, f"{edge}_energy", energies)
        tables.sides.append(chosen)
    return tables


def pin_charge(runs, vdd, slew, load):
    """Rise and fall capacitance of the related pin and of its partner, from the charge each source gave at one
    grid point, as the largest over the side states."""
    related, partner = [0.0, 0.0], [0.0, 0.0]
    for run in runs:
        if (slew, load) not in run:
            raise TableError(f"no point at slew {slew:g} and load {load:g} for the input charge")
        point = run[slew, load]
        related = [max(related[0], -point["pin_1"] / vdd), max(related[1], point["pin_2"] / vdd)]
        partner = [max(partner[0], -point["partner_2"] / vdd), max(partner[1], point["partner_1"] / vdd)]
    return tuple(related), tuple(partner)


def bends(index, values):
    """Interior points of a curve that lie off the line through their neighbours by more than BEND_SHARE or
    BEND_FLOOR, whichever is larger."""
    found = []
    for k in range(1, len(index) - 1):
        share = (index[k] - index[k - 1]) / (index[k + 1] - index[k - 1])
        line = values[k - 1] + share * (values[k + 1] - values[k - 1])
        if abs(values[k] - line) > max(BEND_SHARE * abs(values[k]), BEND_FLOOR):
            found.append(k)
    return found


def midpoints(index, k):
    return {(index[k - 1] + index[k]) / 2, (index[k] + index[k + 1]) / 2}


def refine(tables):
    """Index values to add where a delay curve bends, on either side of each bend, at most ADDED per index."""
    add_slews, add_loads = set(), set()
    for delays in (tables.rise, tables.fall):
        for row in delays:
            for k in bends(tables.loads, row):
                add_loads.update(midpoints(tables.loads, k))
        for j in range(len(tables.loads)):
            for k in bends(tables.slews, [row[j] for row in delays]):
                add_slews.update(midpoints(tables.slews, k))
    return sorted(add_slews)[:ADDED], sorted(add_loads)[:ADDED]
