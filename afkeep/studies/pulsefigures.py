"""Figures of the pulse bench, read from the waveforms that benches/pulse.sp writes.

    python -m afkeep.studies.pulsefigures [DATA]

DATA defaults to pulse.data in $SIGNOFF_DIR. Widths are taken at VDD/2, and every
figure is printed only once all of them are known.
"""

import os
import sys
from pathlib import Path

DATA = "pulse.data"
BIASES = ("low", "high", "off")
COLUMNS = ("v(vdd)", "v(a)", *(f"v({node}_{bias})" for bias in BIASES for node in ("y", "z")))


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
    missing = [name for name in ("time", *COLUMNS) if name not in names]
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


def crossings(times, values, level):
    """(time, rising) of every crossing of the level, interpolated."""
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1] - level, values[index] - level
        if (before < 0) != (after < 0):
            share = before / (before - after)
            found.append((times[index - 1] + share * (times[index] - times[index - 1]), after >= 0))
    return found


def figures(table, source=DATA):
    times = table["time"]
    supply = max(table["v(vdd)"])
    half = supply / 2
    edges = crossings(times, table["v(a)"], half)
    if [rising for _, rising in edges] != [True, False]:
        raise FigureError(f"{source}: v(a) does not rise and fall once")
    (a_rise, _), (a_fall, _) = edges
    found = {}
    for bias in BIASES:
        output = table[f"v(y_{bias})"]
        edges = crossings(times, output, half)
        rises = [time for time, rising in edges if rising]
        if not rises:
            raise FigureError(f"{source}: v(y_{bias}) never rises through VDD/2")
        falls = [time for time, rising in edges if not rising and time > rises[0]]
        if not falls:
            raise FigureError(f"{source}: the first pulse of v(y_{bias}) does not end")
        width = (falls[0] - rises[0]) * 1e12
        after = [value for time, value in zip(times, output) if time >= a_fall]
        if bias == "off":
            found["follow_off_ratio"] = width / ((a_fall - a_rise) * 1e12)
            continue
        found[f"width_{bias}_ps"] = width
        found[f"pulses_{bias}"] = len(rises)
        found[f"fall_{bias}_fraction"] = max(after) / supply
        found[f"launch_{bias}_fraction"] = max(table[f"v(z_{bias})"]) / supply
    return found


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) > 1:
        print("usage: python -m afkeep.studies.pulsefigures [DATA]", file=sys.stderr)
        return 2
    if argv:
        path = Path(argv[0])
    elif os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"]) / DATA
    else:
        print("pulsefigures: give DATA or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        found = figures(read(path), str(path))
    except FigureError as error:
        print(f"pulsefigures: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
