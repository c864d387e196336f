"""Delays of the arrival bench, read from the waveforms that benches/arrival.sp writes.

    python -m afkeep.studies.arrival [DATA]

DATA defaults to arrival.data in $SIGNOFF_DIR. A wave runs from the first input rise
of its own to the first of the next wave. Its delay is counted from the later input's
crossing of VDD/2, so it is negative where the output fires on the earlier input
alone. Every figure is printed only once all of them are known.
"""

import math
import os
import sys
from pathlib import Path

from afkeep.studies.pulsefigures import crossings

DATA = "arrival.data"
INPUTS = ("v(a)", "v(a_n)", "v(b)", "v(b_n)")
OUTPUTS = ("v(y)", "v(y_n)")
COLUMNS = ("time", "v(vdd)", *INPUTS, *OUTPUTS)
CODES = ("00", "01", "10", "11")
LATENESS = ("together", "a30", "a60", "a100", "b30", "b60", "b100")
PRIMING = ("prime_11", "prime_00")
MEASURED = tuple(f"{code}_{late}" for code in CODES for late in LATENESS)
WAVES = PRIMING + MEASURED


class FigureError(ValueError):
    pass


def read(path):
    """{column: [values]} of a wrdata file with one time scale and vector names."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise FigureError(f"{path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise FigureError(f"{path}: not a text file") from None
    if not lines:
        raise FigureError(f"{path}: empty")
    names = lines[0].split()
    missing = [name for name in COLUMNS if name not in names]
    if missing:
        raise FigureError(f"{path}: no column {', '.join(missing)}")
    table = {name: [] for name in names}
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise FigureError(f"{path} line {number}: cannot read {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise FigureError(f"{path} line {number}: a value is not finite")
        if len(values) != len(names):
            raise FigureError(f"{path} line {number}: {len(values)} values for {len(names)} columns")
        for name, value in zip(names, values):
            table[name].append(value)
    times = table["time"]
    if len(times) < 2:
        raise FigureError(f"{path}: fewer than two time points")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise FigureError(f"{path}: time does not increase")
    return table


def code(name):
    return name.removeprefix("prime_")[:2]


def rails(name):
    """The A rail and the B rail that carry the code of a wave."""
    first, second = code(name)
    return ("v(a)" if first == "1" else "v(a_n)"), ("v(b)" if second == "1" else "v(b_n)")


def waves(table, half, source):
    """(name, A rail rise, B rail rise) of each wave in the order of WAVES."""
    rises = sorted((time, rail) for rail in INPUTS
                   for time, rising in crossings(table["time"], table[rail], half) if rising)
    if len(rises) != 2 * len(WAVES):
        raise FigureError(f"{source}: {len(rises)} input rises through VDD/2 where the {len(WAVES)} waves "
                          f"need {2 * len(WAVES)}")
    found = []
    for index, name in enumerate(WAVES):
        pair = rises[2 * index:2 * index + 2]
        a_rail, b_rail = rails(name)
        if sorted(rail for _, rail in pair) != [a_rail, b_rail]:
            seen = " and ".join(rail for _, rail in pair)
            raise FigureError(f"{source}: wave {index + 1} ({name}) needs rises of {a_rail} and {b_rail}, "
                              f"found {seen}")
        times = {rail: time for time, rail in pair}
        found.append((name, times[a_rail], times[b_rail]))
    return found


def figures(table, source=DATA):
    times = table["time"]
    supply = max(table["v(vdd)"])
    if supply <= 0:
        raise FigureError(f"{source}: v(vdd) never rises above 0")
    half = supply / 2
    schedule = waves(table, half, source)
    edges = {output: crossings(times, table[output], half) for output in OUTPUTS}

    found = {}
    delays = {"y": [], "yn": []}
    quiet = -math.inf
    gap = math.inf
    for index, (name, a_rise, b_rise) in enumerate(schedule):
        start = min(a_rise, b_rise)
        end = min(schedule[index + 1][1:]) if index + 1 < len(schedule) else times[-1]
        fires, stays = ("v(y)", "v(y_n)") if code(name) == "11" else ("v(y_n)", "v(y)")
        label = f"wave {index + 1} ({name})"

        inside = [(time, rising) for time, rising in edges[fires] if start <= time < end]
        rises = [time for time, rising in inside if rising]
        if not rises:
            raise FigureError(f"{source}: {label}: {fires} never rises through VDD/2")
        if len(rises) > 1:
            raise FigureError(f"{source}: {label}: {fires} rises {len(rises)} times")
        falls = [time for time, rising in inside if not rising and time > rises[0]]
        if not falls:
            raise FigureError(f"{source}: {label}: {fires} does not fall before the next wave")
        gap = min(gap, end - falls[0])

        levels = [value for time, value in zip(times, table[stays]) if start <= time < end]
        if not levels:
            raise FigureError(f"{source}: {label}: no sample of {stays} within the wave")
        quiet = max(quiet, max(levels) / supply)

        if name in PRIMING:
            continue
        delay = (rises[0] - max(a_rise, b_rise)) * 1e12
        found[f"delay_{name}_ps"] = delay
        found[f"skew_{name}_ps"] = (a_rise - b_rise) * 1e12
        delays["y" if fires == "v(y)" else "yn"].append(delay)

    for output, values in delays.items():
        found[f"delay_max_{output}_ps"] = max(values)
        found[f"delay_min_{output}_ps"] = min(values)
        found[f"spread_{output}_ps"] = max(values) - min(values)
    found["quiet_fraction"] = quiet
    found["gap_min_ps"] = gap * 1e12
    return found


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) > 1:
        print("usage: python -m afkeep.studies.arrival [DATA]", file=sys.stderr)
        return 2
    if argv:
        path = Path(argv[0])
    elif os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"]) / DATA
    else:
        print("arrival: give DATA or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        found = figures(read(path), str(path))
    except FigureError as error:
        print(f"arrival: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
