"""Afkeep cells beside the kit cells of the same function, from Liberty files characterised the same way.

    python -m afkeep.studies.kitcompare [--ours lib/afkeep_{corner}.lib] [--kit build/lib/kit_{corner}.lib]
                                        [--corners tt,ss] [--out doc/kit_comparison.rst]
"""

import argparse
import re
import sys
from pathlib import Path

from ..char import liberty
from ..files import write_atomic

# each Afkeep cell of the library beside the kit cells that do its work together; afkeep_xor2dr_1 is to stand
# beside sg13g2_xor2_1, and afkeep_pg_1, which gives G and P, beside an XOR2 and an AND2 on the same two inputs,
# once their layouts route and they join the library
PAIRS = [("afkeep_inv_1", ("sg13g2_inv_1",)), ("afkeep_and2dr_1", ("sg13g2_and2_1",))]
SLEW = 0.06
LOADS = (0.004, 0.025)


class CompareError(ValueError):
    pass


def attribute(body, name, source):
    match = re.search(rf"(?<!\w){name}\s*:\s*([-+0-9.eE]+)\s*;", body)
    if not match:
        raise CompareError(f"{source}: no {name}")
    return float(match.group(1))


def at(body, kind, slew, load, source):
    slews, loads, rows = liberty.values(body, kind, source)
    try:
        return rows[slews.index(slew)][loads.index(load)]
    except ValueError:
        raise CompareError(f"{source}: {kind} has no point at {slew} ns and {load} pF") from None


def figures(text, cell, source):
    """Area, the slowest rise and fall delay at each load, the largest input capacitance, the mean internal
    energy per output edge at the lighter load, and the mean leakage."""
    cells = dict(liberty.blocks(text, "cell", source))
    if cell not in cells:
        raise CompareError(f"{source}: no cell {cell}")
    body = cells[cell]
    pins = liberty.blocks(body, "pin", source)
    inputs = {name: pin for name, pin in pins if re.search(r'direction\s*:\s*"?input', pin)}
    outputs = [pin for name, pin in pins if re.search(r'direction\s*:\s*"?output', pin)]
    if not inputs or not outputs:
        raise CompareError(f"{source}: {cell} has no input or no output pin")
    found = {"area": attribute(body, "area", source), "leakage": attribute(body, "cell_leakage_power", source),
             "pins": {name: attribute(pin, "capacitance", source) for name, pin in inputs.items()}}
    found["capacitance"] = max(found["pins"].values())
    timings = [timing for pin in outputs for _, timing in liberty.blocks(pin, "timing", source)]
    powers = [power for pin in outputs for _, power in liberty.blocks(pin, "internal_power", source)]
    if not timings or not powers:
        raise CompareError(f"{source}: {cell} has no timing or no internal power")
    for load in LOADS:
        found[f"rise_{load}"] = max(at(timing, "cell_rise", SLEW, load, source) for timing in timings)
        found[f"fall_{load}"] = max(at(timing, "cell_fall", SLEW, load, source) for timing in timings)
    found["energy"] = max((at(power, "rise_power", SLEW, LOADS[0], source)
                           + at(power, "fall_power", SLEW, LOADS[0], source)) / 2 for power in powers)
    return found


def together(parts):
    """The figures of kit cells that share their inputs and work side by side: areas, leakages and energies add
    up, a pin loads its driver with the sum of its capacitance in every cell, and the delay is the slowest."""
    if not parts:
        raise CompareError("no kit cell to compare with")
    found = {key: sum(part[key] for part in parts) for key in ("area", "leakage", "energy")}
    names = {name for part in parts for name in part["pins"]}
    found["pins"] = {name: sum(part["pins"].get(name, 0.0) for part in parts) for name in names}
    found["capacitance"] = max(found["pins"].values())
    for key in parts[0]:
        if key.startswith(("rise_", "fall_")):
            found[key] = max(part[key] for part in parts)
    return found


ROWS = [("Area (um2)", "area", 1, "{:.2f}"),
        (f"Rise delay at {LOADS[0] * 1000:g} fF (ps)", f"rise_{LOADS[0]}", 1000, "{:.1f}"),
        (f"Fall delay at {LOADS[0] * 1000:g} fF (ps)", f"fall_{LOADS[0]}", 1000, "{:.1f}"),
        (f"Rise delay at {LOADS[1] * 1000:g} fF (ps)", f"rise_{LOADS[1]}", 1000, "{:.1f}"),
        (f"Fall delay at {LOADS[1] * 1000:g} fF (ps)", f"fall_{LOADS[1]}", 1000, "{:.1f}"),
        ("Input capacitance, largest pin (fF)", "capacitance", 1000, "{:.2f}"),
        (f"Internal energy per output edge at {LOADS[0] * 1000:g} fF (fJ)", "energy", 1000, "{:.2f}"),
        ("Leakage, mean of the states (nW)", "leakage", 1, "{:.3f}")]


def label(cells):
    return " + ".join(f"``{cell}``" for cell in cells)


def table(results, corners, pair):
    """results {(cells, corner): figures}, cells a tuple; an RST list table for one pair, with one column for
    each side and corner."""
    ours, kit = pair
    columns = [(cells, corner) for cells in ((ours,), kit) for corner in corners]
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Figure"]
    lines += [f"     - {label(cells)} {corner}" for cells, corner in columns]
    for name, key, scale, style in ROWS:
        lines.append(f"   * - {name}")
        lines += [f"     - {style.format(results[column][key] * scale)}" for column in columns]
    return lines


def report(results, corners, ours, kit):
    head = [f".. generated by afkeep.studies.kitcompare from {ours} and {kit}", ""]
    body = []
    for pair in PAIRS:
        title = f"{label((pair[0],))} beside {label(pair[1])}"
        body += [title, "-" * len(title), ""] + table(results, corners, pair) + [""]
    note = [f"Delays are the slowest arc of each cell at an input slew of {SLEW * 1000:g} ps, the energy the "
            "mean of rise_power and fall_power of the costliest arc, and the leakage the cell_leakage_power, "
            "which the Liberty files of both libraries give as the mean over the input states. Where two kit cells "
            "stand for one Afkeep cell, their areas, leakages and energies are added, the capacitance of a pin is "
            "the sum over both cells, and the delay is the slower cell's."]
    return "\n".join(head + body + note) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m afkeep.studies.kitcompare")
    parser.add_argument("--ours", default="lib/afkeep_{corner}.lib")
    parser.add_argument("--kit", default="build/lib/kit_{corner}.lib")
    parser.add_argument("--corners", default="tt,ss")
    parser.add_argument("--out", default="doc/kit_comparison.rst")
    args = parser.parse_args(argv)
    corners = args.corners.split(",")
    results = {}
    try:
        for corner in corners:
            for pattern, index in ((args.ours, 0), (args.kit, 1)):
                path = pattern.format(corner=corner)
                try:
                    text = Path(path).read_text()
                except OSError as error:
                    raise CompareError(f"{path}: {error.strerror}") from None
                for pair in PAIRS:
                    cells = (pair[0],) if index == 0 else pair[1]
                    results[cells, corner] = together([figures(text, cell, path) for cell in cells])
    except (CompareError, liberty.LibertyError) as error:
        print(f"kitcompare: {error}", file=sys.stderr)
        return 1
    write_atomic(args.out, report(results, corners, args.ours, args.kit))
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
