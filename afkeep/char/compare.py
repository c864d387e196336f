"""Delay and slew of one cell in two Liberty files, the second evaluated on the first one's grid."""

import argparse
import re
import statistics
import sys
from collections import namedtuple

DELAYS = ("cell_rise", "cell_fall")
SLEWS = ("rise_transition", "fall_transition")
TABLES = DELAYS + SLEWS
SLEW_VARIABLE = "input_net_transition"
LOAD_VARIABLE = "total_output_net_capacitance"

TIME_UNITS = {"fs": 1e-6, "ps": 1e-3, "ns": 1.0, "us": 1e3}
CAPACITANCE_UNITS = {"ff": 1e-3, "pf": 1.0, "nf": 1e3}
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
TOKEN = re.compile(r'\s+|/\*.*?\*/|\\[ \t]*\r?\n|"(?:[^"\\\n]|\\.)*"|[(){}:;,]|[^\s(){}:;,"]+', re.S)

# grid points are compared with this relative slack, so that a grid printed with
# fewer digits still meets the other file's grid
SLACK = 1e-6

Group = namedtuple("Group", "kind args attributes groups line")
Table = namedtuple("Table", "slews loads values line")
Difference = namedtuple("Difference", "table arc slew load ours theirs relative")


class LibertyError(ValueError):
    pass


def tokens(text, source):
    """(text, line) of each token, without comments, blanks and escaped line ends."""
    found, line, position = [], 1, 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if match is None:
            raise LibertyError(f"{source} line {line}: cannot read {text[position:position + 20]!r}")
        word = match.group()
        if not (word.isspace() or word.startswith("/*") or word.startswith("\\") and word.endswith("\n")):
            found.append((word, line))
        if word.startswith("/*") and not word.endswith("*/"):
            raise LibertyError(f"{source} line {line}: a comment has no end")
        line += word.count("\n")
        position = match.end()
    return found


def unquote(word):
    return re.sub(r"\\[ \t]*\r?\n", "", word[1:-1]) if word.startswith('"') else word


def parse(text, source):
    """The top group of a Liberty text, with every group and attribute below it."""
    words = tokens(text, source)
    stack, top, index = [], None, 0

    def expect(position, what):
        if position >= len(words):
            raise LibertyError(f"{source}: the file ends inside {stack[-1].kind if stack else 'the library'}")
        if words[position][0] != what:
            raise LibertyError(f"{source} line {words[position][1]}: {what!r} expected, found {words[position][0]!r}")

    while index < len(words):
        word, line = words[index]
        if word == "}":
            if not stack:
                raise LibertyError(f"{source} line {line}: '}}' with no group open")
            stack.pop()
            index += 1
            continue
        if word in "(){}:;,":
            raise LibertyError(f"{source} line {line}: unexpected {word!r}")
        if top is not None and not stack:
            raise LibertyError(f"{source} line {line}: {word!r} after the end of the library")
        index += 1
        if index < len(words) and words[index][0] == ":":
            # a simple attribute runs to its semicolon, or to the end of its line
            index += 1
            value = []
            while index < len(words) and words[index][1] == line and words[index][0] not in (";", "}"):
                if words[index][0] in "(){}:,":
                    raise LibertyError(f"{source} line {line}: cannot read the attribute {word}")
                value.append(unquote(words[index][0]))
                index += 1
            if index < len(words) and words[index][0] == ";":
                index += 1
            if not value or not stack:
                raise LibertyError(f"{source} line {line}: cannot read the attribute {word}")
            stack[-1].attributes.setdefault(word, []).append((" ".join(value), line))
            continue
        expect(index, "(")
        index += 1
        args = []
        while index < len(words) and words[index][0] != ")":
            if words[index][0] in "(){}:;":
                raise LibertyError(f"{source} line {words[index][1]}: unexpected {words[index][0]!r} "
                                   f"in the arguments of {word}")
            if words[index][0] != ",":
                args.append(unquote(words[index][0]))
            index += 1
        expect(index, ")")
        index += 1
        if index < len(words) and words[index][0] == "{":
            group = Group(word, args, {}, [], line)
            if stack:
                stack[-1].groups.append(group)
            else:
                top = group
            stack.append(group)
            index += 1
        else:
            if not stack:
                raise LibertyError(f"{source} line {line}: {word} outside the library")
            stack[-1].attributes.setdefault(word, []).append((args, line))
            if index < len(words) and words[index][0] == ";":
                index += 1
    if stack:
        raise LibertyError(f"{source}: the file ends inside {stack[-1].kind} ({', '.join(stack[-1].args)})")
    if top is None or top.kind != "library":
        raise LibertyError(f"{source}: no library group")
    return top


def attribute(group, name, source):
    """The one value of an attribute and its line, or None when the group has none."""
    found = group.attributes.get(name, [])
    if len(found) > 1:
        raise LibertyError(f"{source} line {found[1][1]}: {name} is given twice in {group.kind}")
    return found[0] if found else None


def simple(group, name, source):
    """The value of an attribute written as name : value, and its line."""
    found = attribute(group, name, source)
    if found is not None and isinstance(found[0], list):
        raise LibertyError(f"{source} line {found[1]}: {name} : value expected, found {name} (...)")
    return found


def number(word, where):
    if not NUMBER.fullmatch(word.strip()):
        raise LibertyError(f"{where}: {word.strip()!r} is not a number")
    return float(word)


def listed(found, name, source):
    if not isinstance(found[0], list):
        raise LibertyError(f"{source} line {found[1]}: {name} (...) expected, found {name} : value")
    return found[0]


def numbers(args, where):
    if not isinstance(args, list):
        raise LibertyError(f"{where}: a list in parentheses expected, found {args!r}")
    return [number(word, where) for arg in args for word in arg.split(",")]


def units(library, source):
    """Scales from the library's time and capacitance units to 1 ns and 1 pF."""
    found = simple(library, "time_unit", source)
    if found is None:
        raise LibertyError(f"{source}: the library has no time_unit")
    match = re.fullmatch(r"\s*(\d+)\s*([a-z]+)\s*", found[0].lower())
    if not match or match[2] not in TIME_UNITS:
        raise LibertyError(f"{source} line {found[1]}: cannot read the time_unit {found[0]!r}")
    time = int(match[1]) * TIME_UNITS[match[2]]

    found = attribute(library, "capacitive_load_unit", source)
    if found is None:
        raise LibertyError(f"{source}: the library has no capacitive_load_unit")
    value, line = found
    if isinstance(value, list):
        value = " ".join(value)
    match = re.fullmatch(r"\s*(\d+(?:\.\d*)?)\s*,?\s*([a-z]+)\s*", value.lower())
    if not match or match[2] not in CAPACITANCE_UNITS:
        raise LibertyError(f"{source} line {line}: cannot read the capacitive_load_unit {value!r}")
    return time, float(match[1]) * CAPACITANCE_UNITS[match[2]]


def axis(values, where, name):
    if not values:
        raise LibertyError(f"{where}: {name} is empty")
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise LibertyError(f"{where}: {name} does not rise steadily")
    return values


def table(group, templates, scales, source):
    """A delay or slew table as a Table of ns and pF, with rows by input slew."""
    where = f"{source} line {group.line}: {group.kind}"
    if not group.args or group.args[0] not in templates:
        name = group.args[0] if group.args else ""
        raise LibertyError(f"{where}: no lu_table_template {name!r}")
    template = templates[group.args[0]]
    variables = []
    for key in ("variable_1", "variable_2", "variable_3"):
        found = simple(template, key, source)
        if found is not None:
            variables.append(found[0])
    if sorted(variables) != sorted([SLEW_VARIABLE, LOAD_VARIABLE]):
        raise LibertyError(f"{where}: the template {group.args[0]} has the variables {', '.join(variables)}, "
                           f"not {SLEW_VARIABLE} and {LOAD_VARIABLE}")
    indexes = []
    for key in ("index_1", "index_2"):
        found = attribute(group, key, source) or attribute(template, key, source)
        if found is None:
            raise LibertyError(f"{where}: no {key}")
        indexes.append(axis(numbers(found[0], f"{source} line {found[1]}: {key}"), where, key))
    found = attribute(group, "values", source)
    if found is None:
        raise LibertyError(f"{where}: no values")
    rows = [numbers([row], f"{source} line {found[1]}: values") for row in listed(found, "values", source)]
    if len(rows) != len(indexes[0]) or any(len(row) != len(indexes[1]) for row in rows):
        counts = ", ".join(str(len(row)) for row in rows)
        raise LibertyError(f"{source} line {found[1]}: {group.kind} has {len(rows)} rows of {counts} values, "
                           f"not {len(indexes[0])} rows of {len(indexes[1])}")

    # tables are kept as (input slew, output load) whatever the template's order
    if variables[0] == LOAD_VARIABLE:
        indexes.reverse()
        rows = [list(column) for column in zip(*rows)]
    time, capacitance = scales
    return Table([value * time for value in indexes[0]], [value * capacitance for value in indexes[1]],
                 [[value * time for value in row] for row in rows], group.line)


def arcs(text, source, cell):
    """{(related pin, pin): {table name: Table}} of the cell's timing groups."""
    library = parse(text, source)
    scales = units(library, source)
    templates = {group.args[0]: group for group in library.groups
                 if group.kind == "lu_table_template" and group.args}
    found = [group for group in library.groups if group.kind == "cell" and group.args[:1] == [cell]]
    if not found:
        raise LibertyError(f"{source}: no cell {cell}")
    if len(found) > 1:
        raise LibertyError(f"{source} line {found[1].line}: cell {cell} is given twice")

    timings = {}
    for pin in (group for group in found[0].groups if group.kind == "pin"):
        for timing in (group for group in pin.groups if group.kind == "timing"):
            related = simple(timing, "related_pin", source)
            if related is None:
                raise LibertyError(f"{source} line {timing.line}: a timing group of pin {', '.join(pin.args)} "
                                   "has no related_pin")
            for name in pin.args:
                for other in related[0].split():
                    key = (other, name)
                    if key in timings:
                        raise LibertyError(f"{source} line {timing.line}: a second timing group for "
                                           f"{other} to {name}")
                    tables = {}
                    for group in timing.groups:
                        if group.kind in TABLES:
                            if group.kind in tables:
                                raise LibertyError(f"{source} line {group.line}: a second {group.kind} "
                                                   f"for {other} to {name}")
                            tables[group.kind] = table(group, templates, scales, source)
                    timings[key] = tables
    if not timings:
        raise LibertyError(f"{source}: cell {cell} has no timing group")
    return timings


def bracket(values, value, where, name):
    """(lower index, weight of the upper) of a value on an axis, which it must not lie outside."""
    slack = SLACK * max(abs(values[0]), abs(values[-1]))
    if value < values[0] - slack or value > values[-1] + slack:
        raise LibertyError(f"{where}: {name} {value:g} is outside {values[0]:g} to {values[-1]:g}, "
                           "so it would be extrapolated")
    for index, given in enumerate(values):
        if abs(given - value) <= slack:
            return index, 0.0
    lower = max(index for index in range(len(values) - 1) if values[index] < value)
    return lower, (value - values[lower]) / (values[lower + 1] - values[lower])


def interpolate(found, slew, load, where):
    """The table's value at a slew and a load, bilinear between its grid points."""
    row, across = bracket(found.slews, slew, where, "input slew")
    column, up = bracket(found.loads, load, where, "load")
    rows = [found.values[row]] + ([found.values[row + 1]] if across else [])
    lines = [values[column] + (up * (values[column + 1] - values[column]) if up else 0.0) for values in rows]
    return lines[0] + (across * (lines[1] - lines[0]) if across else 0.0)


def compare(ours, theirs, cell, ours_source="ours", theirs_source="theirs"):
    """A Difference for every grid point of every table of the first file."""
    first = arcs(ours, ours_source, cell)
    second = arcs(theirs, theirs_source, cell)
    for key in sorted(set(first) ^ set(second)):
        source = theirs_source if key in first else ours_source
        raise LibertyError(f"{source}: cell {cell} has no timing from {key[0]} to {key[1]}")

    found = []
    for key in sorted(first):
        arc = f"{key[0]} to {key[1]}"
        for name in TABLES:
            for source, tables in ((ours_source, first[key]), (theirs_source, second[key])):
                if name not in tables:
                    raise LibertyError(f"{source}: cell {cell} has no {name} for {arc}")
            mine, other = first[key][name], second[key][name]
            where = f"{theirs_source} line {other.line}: {name} for {arc}"
            for slew, row in zip(mine.slews, mine.values):
                for load, value in zip(mine.loads, row):
                    if value == 0:
                        raise LibertyError(f"{ours_source} line {mine.line}: {name} for {arc} is 0 at slew "
                                           f"{slew:g} ns and load {load:g} pF, so no relative difference")
                    given = interpolate(other, slew, load, where)
                    found.append(Difference(name, arc, slew, load, value, given, (given - value) / abs(value)))
    return found


def largest(differences):
    return max(differences, key=lambda item: abs(item.relative))


def figures(label, group):
    return (label, len(group), statistics.median(abs(item.relative) for item in group),
            statistics.median(item.relative for item in group), largest(group))


def summary(differences):
    """(label, points, median size, median, largest Difference) for each table and for delay and slew."""
    rows = []
    for name in TABLES:
        for arc in sorted({item.arc for item in differences}):
            group = [item for item in differences if item.table == name and item.arc == arc]
            if group:
                rows.append(figures(f"{name} {arc}", group))
    # a signed median of rise and fall together can hide a swapped pair, so the size leads
    for label, names in (("delay", DELAYS), ("slew", SLEWS)):
        rows.append(figures(label, [item for item in differences if item.table in names]))
    return rows


def percent(value, sign="+"):
    return f"{100 * value:{sign}.2f} %"


def report(differences, cell):
    rows = summary(differences)
    lines = [f"cell {cell}: d = (theirs - ours) / ours on our grid",
             f"{'table':<26} {'points':>6} {'median |d|':>10} {'median d':>9} {'largest':>9}  at slew, load"]
    for label, points, size, median, worst in rows[:-2]:
        lines.append(f"{label:<26} {points:>6} {percent(size, ''):>10} {percent(median):>9} "
                     f"{percent(worst.relative):>9}  {worst.slew:g} ns, {worst.load:g} pF")
    for label, points, size, median, worst in rows[-2:]:
        lines.append(f"{label}: median |d| {percent(size, '')}, median d {percent(median)} of {points} points, "
                     f"largest {percent(worst.relative)} at {worst.table} {worst.arc}, slew {worst.slew:g} ns, "
                     f"load {worst.load:g} pF (ours {worst.ours:.6g} ns, theirs {worst.theirs:.6g} ns)")
    return lines


def read(path):
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read()
    except UnicodeDecodeError:
        raise LibertyError(f"{path}: not a text file") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m afkeep.char.compare")
    parser.add_argument("ours")
    parser.add_argument("theirs")
    parser.add_argument("--cell", required=True)
    args = parser.parse_args(argv)
    try:
        lines = report(compare(read(args.ours), read(args.theirs), args.cell, args.ours, args.theirs), args.cell)
    except (OSError, LibertyError) as error:
        print(f"compare: {error}", file=sys.stderr)
        return 2
    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
