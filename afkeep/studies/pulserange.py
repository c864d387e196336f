"""Figures of the pulse_range, pulse_excess, pulse_min and pulse_edges benches, read from
the waveforms that their decks (benches/BENCH.sp) write.

    python -m afkeep.studies.pulserange BENCH [DATA ...]

DATA defaults to the files that the deck leaves in $SIGNOFF_DIR. Widths and crossings are
taken at VDD/2 unless a figure names another level, and every figure is printed only once
all of them are known.
"""

import math
import os
import sys
from pathlib import Path

from afkeep.studies.pulsefigures import crossings

POINTS = 7
BIASES = ("off", "low", "high")
EDGE_BIASES = ("low", "high")
EDGES = ("e300", "e1000", "e3000")

# trains of pulse_excess in the order of the deck, each with its count of rises of A
TRAINS = (("amin_t1000", 3), ("a200_t1000", 3), ("a500_t1000", 3),
          ("amin_t700", 3), ("a200_t700", 3), ("a500_t700", 3), ("a5000_t5500", 2))

# the next gate has fired fully once its output reaches this share of VDD
FULL = 0.9


class FigureError(ValueError):
    pass


def read(path, columns):
    """[{column: [values]}] of a wrdata file, one table for each run that was appended to it."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise FigureError(f"{path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise FigureError(f"{path}: not a text file") from None
    if not any(line.strip() for line in lines):
        raise FigureError(f"{path}: empty")

    tables = []
    names = None
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        if words[0] == "time":
            names = words
            missing = [name for name in ("time", *columns) if name not in names]
            if missing:
                raise FigureError(f"{path} line {number}: no column {', '.join(missing)}")
            tables.append({name: [] for name in names})
            continue
        if names is None:
            raise FigureError(f"{path} line {number}: values before the line of column names")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise FigureError(f"{path} line {number}: cannot read {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise FigureError(f"{path} line {number}: a value is not finite")
        if len(values) != len(names):
            raise FigureError(f"{path} line {number}: {len(values)} values for {len(names)} columns")
        for name, value in zip(names, values):
            tables[-1][name].append(value)

    for index, table in enumerate(tables, 1):
        times = table["time"]
        where = f"{path} run {index}" if len(tables) > 1 else str(path)
        if len(times) < 2:
            raise FigureError(f"{where}: fewer than two time points")
        if any(later <= earlier for earlier, later in zip(times, times[1:])):
            raise FigureError(f"{where}: time does not increase")
    return tables


def read_one(path, columns):
    tables = read(path, columns)
    if len(tables) != 1:
        raise FigureError(f"{path}: {len(tables)} runs where the deck writes one")
    return tables[0]


def supply(table, source):
    level = max(table["v(vdd)"])
    if level <= 0:
        raise FigureError(f"{source}: v(vdd) never rises above 0")
    return level


def rises(table, column, level):
    return [time for time, rising in crossings(table["time"], table[column], level) if rising]


def falls(table, column, level):
    return [time for time, rising in crossings(table["time"], table[column], level) if not rising]


def single_pulse(table, column, level, source):
    """(rise, fall) of a column that rises and falls through the level exactly once."""
    edges = crossings(table["time"], table[column], level)
    if [rising for _, rising in edges] != [True, False]:
        raise FigureError(f"{source}: {column} does not rise and fall once through VDD/2")
    return edges[0][0], edges[1][0]


def pulse_list(table, column, level, source):
    """(rise, fall) of every pulse of a column that starts and ends below the level."""
    edges = crossings(table["time"], table[column], level)
    if edges and not edges[0][1]:
        raise FigureError(f"{source}: {column} starts above VDD/2")
    if edges and edges[-1][1]:
        raise FigureError(f"{source}: the last pulse of {column} does not end")
    return [(edges[index][0], edges[index + 1][0]) for index in range(0, len(edges), 2)]


def peak(table, column, source, start=-math.inf, end=math.inf):
    levels = [value for time, value in zip(table["time"], table[column]) if start <= time < end]
    if not levels:
        raise FigureError(f"{source}: no sample of {column} from {start * 1e9:.3f} ns to {end * 1e9:.3f} ns")
    return max(levels)


# pulse_range

RANGE_COLUMNS = ("v(vdd)", *(f"v({node}{point})" for point in range(1, POINTS + 1) for node in ("vpw", "a", "y")))


def range_figures(table, source="pulse_range.data"):
    half = supply(table, source) / 2
    found = {}
    widths = []
    for point in range(1, POINTS + 1):
        output = f"v(y{point})"
        _, a_fall = single_pulse(table, f"v(a{point})", half, source)
        starts = rises(table, output, half)
        if not starts:
            raise FigureError(f"{source}: {output} never rises through VDD/2")
        ends = [time for time in falls(table, output, half) if time > starts[0]]
        if not ends:
            raise FigureError(f"{source}: the first pulse of {output} does not end")
        if ends[0] >= a_fall:
            raise FigureError(f"{source}: the first pulse of {output} lasts until A falls, "
                              "so VPW does not set its width")
        widths.append((ends[0] - starts[0]) * 1e12)
        found[f"vpw_{point}"] = table[f"v(vpw{point})"][0]

    for point, width in enumerate(widths, 1):
        found[f"width_{point}_ps"] = width
    found["width_ratio"] = widths[0] / widths[-1]
    # point 1 has the lowest VPW, so a positive step is a fall of the width as VPW falls
    found["width_drop_ps"] = max(higher - lower for lower, higher in zip(widths, widths[1:]))
    return found


# pulse_excess

EXCESS_COLUMNS = ("v(vdd)", "v(a)", *(f"v(y_{bias})" for bias in BIASES))


def excess_figures(table, source="pulse_excess.data"):
    half = supply(table, source) / 2
    edges = crossings(table["time"], table["v(a)"], half)
    count = sum(rises_in_train for _, rises_in_train in TRAINS)
    if [rising for _, rising in edges] != [True, False] * count:
        raise FigureError(f"{source}: v(a) does not rise and fall {count} times, one train after another")
    pulses = [(edges[index][0], edges[index + 1][0]) for index in range(0, len(edges), 2)]
    end = table["time"][-1]

    found = {}
    for bias in BIASES:
        output = f"v(y_{bias})"
        outputs = pulse_list(table, output, half, source)
        first = 0
        worst = None
        for name, rises_in_train in TRAINS:
            train = pulses[first:first + rises_in_train]
            period = (train[-1][0] - train[0][0]) / (rises_in_train - 1) * 1e12
            excesses = []
            for index, (a_rise, a_fall) in enumerate(train):
                following = pulses[first + index + 1][0] if first + index + 1 < len(pulses) else end
                own = [(rise, fall) for rise, fall in outputs if a_rise <= rise < following]
                held = [fall for rise, fall in outputs if rise < a_rise < fall]
                if own:
                    # a second pulse within one A counts as part of Y, from the first rise to the last fall
                    excess = (own[-1][1] - own[0][0]) - (a_fall - a_rise)
                elif held:
                    # Y is still high from an earlier rise of A, so it outlasts this A by the time between the falls
                    excess = held[0] - a_fall
                else:
                    raise FigureError(f"{source}: no pulse on {output} for rise {index + 1} of train {name}")
                excesses.append(excess * 1e12)
                if worst is None or excesses[-1] > worst[0]:
                    worst = (excesses[-1], (a_fall - a_rise) * 1e12, period)
            found[f"excess_{bias}_{name}_ps"] = max(excesses)
            first += rises_in_train
        found[f"excess_{bias}_ps"], found[f"excess_{bias}_a_width_ps"], found[f"excess_{bias}_period_ps"] = worst
    return found


# pulse_min

MIN_COLUMNS = ("v(vdd)", "v(a)", "v(y)", "v(z)")


def minimum_figures(runs, search, source="pulse_min.data", searched="pulse_search.data"):
    if len(runs) != 2:
        raise FigureError(f"{source}: {len(runs)} runs where the deck writes two (the minimum and 30 % below it)")
    if len(search) < 2:
        raise FigureError(f"{searched}: {len(search)} runs, too few for a search")
    found = {}

    minimum, runt = runs
    level = supply(minimum, f"{source} run 1")
    a_rise, a_fall = single_pulse(minimum, "v(a)", level / 2, f"{source} run 1")
    found["min_a_width_ps"] = (a_fall - a_rise) * 1e12
    found["min_pulses"] = len(rises(minimum, "v(y)", level / 2))
    found["min_peak_fraction"] = peak(minimum, "v(y)", source) / level
    found["min_launch_fraction"] = peak(minimum, "v(z)", source) / level

    level = supply(runt, f"{source} run 2")
    a_rise, a_fall = single_pulse(runt, "v(a)", level / 2, f"{source} run 2")
    found["runt_a_width_ps"] = (a_fall - a_rise) * 1e12
    found["runt_peak_fraction"] = peak(runt, "v(y)", source) / level
    found["runt_launch_fraction"] = peak(runt, "v(z)", source) / level

    steps = []
    for index, table in enumerate(search, 1):
        level = supply(table, f"{searched} run {index}")
        a_rise, a_fall = single_pulse(table, "v(a)", level / 2, f"{searched} run {index}")
        steps.append(((a_fall - a_rise) * 1e12, peak(table, "v(z)", searched) / level))
    if any(later <= earlier for (earlier, _), (later, _) in zip(steps, steps[1:])):
        raise FigureError(f"{searched}: the width of A does not grow from run to run")
    if steps[-1][1] < FULL:
        raise FigureError(f"{searched}: A of {steps[-1][0]:.1f} ps, the widest searched, does not fire "
                          f"the gate fully (its output peaks at {steps[-1][1]:.3f} VDD)")
    # the narrowest width above which every step fires, so that one lucky step cannot set it
    narrowest = len(steps) - 1
    while narrowest > 0 and steps[narrowest - 1][1] >= FULL:
        narrowest -= 1
    if narrowest == 0:
        raise FigureError(f"{searched}: A of {steps[0][0]:.1f} ps, the narrowest searched, already fires "
                          "the gate fully, so the search does not reach the minimum")
    found["fire_a_width_ps"] = steps[narrowest][0]
    return found


# pulse_edges

EDGE_COLUMNS = ("v(vdd)", "v(a)", *(f"v(y_{bias})" for bias in EDGE_BIASES))


def edge_figures(table, source="pulse_edges.data"):
    """Pulses on Y from each rise of A (from A rising through 10 % to A falling through 90 %)
    and from each fall (from there to the next rise through 10 %)."""
    level = supply(table, source)
    starts = rises(table, "v(a)", 0.1 * level)
    stops = falls(table, "v(a)", 0.9 * level)
    if len(starts) != len(EDGES) or len(stops) != len(EDGES):
        raise FigureError(f"{source}: v(a) rises through 10 % {len(starts)} times and falls through 90 % "
                          f"{len(stops)} times, where the deck gives {len(EDGES)} pulses")
    bounds = [*starts[1:], math.inf]
    if not all(start < stop < bound for start, stop, bound in zip(starts, stops, bounds)):
        raise FigureError(f"{source}: the rises and falls of v(a) do not alternate")

    found = {}
    for bias in EDGE_BIASES:
        output = f"v(y_{bias})"
        times = rises(table, output, level / 2)
        for edge, start, stop, bound in zip(EDGES, starts, stops, bounds):
            found[f"pulses_rise_{edge}_{bias}"] = sum(start <= time < stop for time in times)
            found[f"pulses_fall_{edge}_{bias}"] = sum(stop <= time < bound for time in times)
            found[f"fall_peak_{edge}_{bias}_fraction"] = peak(table, output, source, stop, bound) / level
    return found


def from_files(paths, name):
    """The figures of one bench from the files that its deck writes."""
    first = str(paths[0])
    if name == "pulse_range":
        return range_figures(read_one(paths[0], RANGE_COLUMNS), first)
    if name == "pulse_excess":
        return excess_figures(read_one(paths[0], EXCESS_COLUMNS), first)
    if name == "pulse_min":
        return minimum_figures(read(paths[0], MIN_COLUMNS), read(paths[1], MIN_COLUMNS), first, str(paths[1]))
    return edge_figures(read_one(paths[0], EDGE_COLUMNS), first)


BENCHES = {
    "pulse_range": ("pulse_range.data",),
    "pulse_excess": ("pulse_excess.data",),
    "pulse_min": ("pulse_min.data", "pulse_search.data"),
    "pulse_edges": ("pulse_edges.data",),
}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    usage = f"usage: python -m afkeep.studies.pulserange {{{','.join(BENCHES)}}} [DATA ...]"
    if not argv or argv[0] not in BENCHES:
        print(usage, file=sys.stderr)
        return 2
    names = BENCHES[argv[0]]
    if len(argv) > 1:
        if len(argv) - 1 != len(names):
            print(f"pulserange: {argv[0]} reads {len(names)} files ({', '.join(names)})", file=sys.stderr)
            return 2
        paths = [Path(arg) for arg in argv[1:]]
    elif os.environ.get("SIGNOFF_DIR"):
        paths = [Path(os.environ["SIGNOFF_DIR"]) / name for name in names]
    else:
        print("pulserange: give DATA or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        found = from_files(paths, argv[0])
    except FigureError as error:
        print(f"pulserange: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
