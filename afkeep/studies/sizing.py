"""Sizing runs of afkeep_and2dr_1: chain benches for sets of device widths.

    python -m afkeep.studies.sizing [--out build/sizing] [--jobs 2] [--report runs/and2dr_sizing.md]
                                    [--extracted build/signoff/afkeep/netlists] [SET ...]

Each set names the widths that it changes from the circuit description in
afkeep.cells.domino. The runs use the schematic, or with --extracted the netlists that
signoff extracted from the layout, with the changed widths written into the matching
transistors. Every run is one ngspice process with one thread, in a folder of its own.
"""

import argparse
import concurrent.futures
import os
import re
import subprocess
import sys
from pathlib import Path

from .. import cells
from .. import circuit as circuits
from ..views import spice
from ..files import write_atomic

ROOT = Path(__file__).resolve().parents[2]
CELL = "afkeep_and2dr_1"
CORNERS = {"tt": ("mos_tt", 1.2, 27), "ss": ("mos_ss", 1.08, 125), "fs": ("mos_fs", 1.32, 125)}
BENCHES = ("chain8", "chain8_mixed")
FIGURES = {
    "chain8": ("latency_y_ps", "latency_yn_ps", "width_ratio_y", "width_ratio_yn", "both_rails_fraction",
               "pulldown_x_ps", "rise_inv_ps", "pullup_x_ps", "fall_inv_ps", "stage_margin_ps"),
    "chain8_mixed": ("latency_yn_ps", "width_ratio_yn", "both_rails_fraction", "true_rail_fraction"),
}
PRINTED = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")

# each set changes the widths of the description's devices (um), or width and finger count
SETS = {
    "described": {},
    "rise_13": {"MPI": 1.3, "MPIN": 1.3},
    "rise_11": {"MPI": 1.1, "MPIN": 1.1},
    "rise_095": {"MPI": 0.95, "MPIN": 0.95},
    "fall_20": {"MNI": (2.0, 2), "MNIN": (2.0, 2)},
    "reset_03": {"MNR1": 0.3, "MNR2": 0.3},
    "pulldown_09": {"MNA": 0.9, "MNAN": 0.9, "MNB": (0.9, 2), "MNBN": 0.9, "MNPAD": 0.9},
    "foot_09": {"MNB": (0.9, 2)},
    "lockout_light": {"MPLB": 0.9, "MPLBY1": 0.8, "MPLBY2": 0.8, "MPLBN1": 1.2, "MPLBN2": 1.2},
    # the branch of X_N through B_N and the shared foot, around the chosen 0.9 um and 1.2 um; branch_foot_11
    # has the widths of the layout before, where the crossed-rail chain narrowed to 0.894 at tt
    "branch_foot_11": {"MNBN": 1.1, "MNB": (1.1, 2)},
    "branch_10": {"MNBN": 1.0},
    "branch_08": {"MNBN": 0.8},
    "foot_11": {"MNB": (1.1, 2)},
    "foot_13": {"MNB": (1.3, 2)},
}


class SizingError(RuntimeError):
    pass


def kit():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"


def description(changes):
    """The cell's description text with the named devices' widths changed."""
    text = cells.CELLS[CELL].description
    lines, seen = [], set()
    for line in text.splitlines():
        words = line.split("#")[0].split()
        if words and words[0] in changes:
            seen.add(words[0])
            width, fingers = changes[words[0]] if isinstance(changes[words[0]], (tuple, list)) \
                else (changes[words[0]], None)
            line = re.sub(r"\bw=\S+", f"w={width:g}", line)
            if fingers is not None:
                line = re.sub(r"\s+nf=\S+", "", line) + (f" nf={fingers}" if fingers > 1 else "")
        lines.append(line)
    missing = sorted(set(changes) - seen)
    if missing:
        raise SizingError(f"{CELL} has no device {', '.join(missing)}")
    return "\n".join(lines) + "\n"


def extracted(folder, changes):
    """The extracted cell with the named devices' widths changed: each device is found by its type, gate and
    the two nets of its channel, and its width is shared evenly over the fingers that the layout drew."""
    path = Path(folder) / f"{CELL}.spice"
    try:
        text = path.read_text()
    except OSError as error:
        raise SizingError(f"{path}: {error.strerror}") from None
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw)
    if not any(line.lower().startswith(f".subckt {CELL}") for line in lines):
        raise SizingError(f"{path}: no .subckt {CELL}")
    devices = {device.name: device for device in circuits.parse(CELL, description({})).devices}
    unknown = sorted(set(changes) - set(devices))
    if unknown:
        raise SizingError(f"{CELL} has no device {', '.join(unknown)}")
    for name, width in changes.items():
        total, fingers = width if isinstance(width, (tuple, list)) else (width, None)
        device = devices[name]
        channel = sorted(net.lower() for net in (device.drain, device.source))
        found = []
        for index, line in enumerate(lines):
            words = line.split()
            if len(words) <= 5 or words[0][:1] not in "Xx" or words[5] != f"sg13_lv_{device.kind}":
                continue
            if words[2].lower() == device.gate.lower() and sorted(w.lower() for w in (words[1], words[3])) == channel:
                found.append(index)
        if not found:
            raise SizingError(f"{path}: no transistor of {name} ({device.kind}, gate {device.gate})")
        if fingers is not None and fingers != len(found):
            raise SizingError(f"{path}: {name} has {len(found)} fingers in the layout, not {fingers}")
        for index in found:
            lines[index], count = re.subn(r"\bw=\S+", f"w={total / len(found):.4g}u", lines[index])
            if count != 1:
                raise SizingError(f"{path}: cannot read the width of {lines[index].split()[0]}")
    return "\n".join(lines) + "\n"


def netlist(changes, folder=None):
    if folder is not None:
        inverter = Path(folder) / "afkeep_inv_1.spice"
        try:
            return inverter.read_text() + extracted(folder, changes)
        except OSError as error:
            raise SizingError(f"{inverter}: {error.strerror}") from None
    parts = []
    for name, text in (("afkeep_inv_1", cells.CELLS["afkeep_inv_1"].description), (CELL, description(changes))):
        parts.append(spice.subckt(circuits.parse(name, text), "afkeep.studies.sizing"))
    return "".join(parts)


def deck(bench, corner, changes, folder=None):
    section, vdd, temp = CORNERS[corner]
    source = ROOT / "benches" / f"{bench}.sp"
    body = source.read_text().splitlines()
    models = kit() / "models/cornerMOSlv.lib"
    head = [f"* sizing run of {bench} at {corner}", f".lib {models} {section}", f".temp {temp}",
            f".param vdd={vdd}", netlist(changes, folder).rstrip("\n")]
    # the bench's own title line gives way to the run's
    return "\n".join(head + body[1:]) + "\n"


def spiceinit():
    return f"osdi '{kit() / 'osdi/psp103.osdi'}'\nset num_threads=1\n"


def figures(text, source, wanted):
    """The figures that a run printed; every wanted one must be there, as a number."""
    found = {}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if match and match.group(1) in wanted:
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in wanted if name not in found]
    if missing:
        raise SizingError(f"{source}: no figure {', '.join(missing)}")
    return found


def run(folder, bench, corner, changes, netlists=None):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck(bench, corner, changes, netlists))
    (folder / ".spiceinit").write_text(spiceinit())
    log = folder / "run.log"
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=handle, stderr=subprocess.STDOUT,
                                env=dict(os.environ, OMP_NUM_THREADS="1")).returncode
    text = log.read_text(errors="replace")
    if status != 0:
        raise SizingError(f"{log}: ngspice ended with status {status}")
    for marker in ("Error", "Simulation interrupted"):
        if marker in text:
            raise SizingError(f"{log}: ngspice reported an error")
    return figures(text, log, FIGURES[bench])


def show(width):
    if isinstance(width, (tuple, list)):
        return f"{width[0]:g} in {width[1]} fingers"
    return f"{width:g}"


def table(results):
    lines = ["| Set | Bench | Corner | " + " | ".join(sorted({name for found in results.values() for name in found}))
             + " |"]
    names = sorted({name for found in results.values() for name in found})
    lines.append("|" + "---|" * (3 + len(names)))
    for (name, bench, corner), found in results.items():
        cells_text = [f"{found[key]:.4g}" if key in found else "" for key in names]
        lines.append(f"| {name} | {bench} | {corner} | " + " | ".join(cells_text) + " |")
    return lines


def report(results, sets, netlists=None):
    source = f"Netlists extracted from the layout (`{netlists}`), with the changed widths written into the " \
             "matching transistors" if netlists else "Schematic netlists, no parasitics"
    lines = ["<!-- generated by afkeep.studies.sizing -->", "", f"# Sizing runs of `{CELL}`", "",
             f"{source}. Widths in um of the devices that each set changes from the circuit description.", "",
             "| Set | Changes |", "|---|---|"]
    for name in sets:
        changes = ", ".join(f"{device} {show(width)}" for device, width in SETS[name].items()) or "none"
        lines.append(f"| {name} | {changes} |")
    lines += [""]
    for bench in BENCHES:
        rows = {key: found for key, found in results.items() if key[1] == bench}
        if rows:
            lines += [f"## {bench}", ""] + table(rows) + [""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m afkeep.studies.sizing")
    parser.add_argument("--out", default="build/sizing")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--report")
    parser.add_argument("--corners", default="tt,ss,fs")
    parser.add_argument("--extracted")
    parser.add_argument("sets", nargs="*")
    args = parser.parse_args(argv)
    chosen = args.sets or list(SETS)
    corners = args.corners.split(",")
    unknown = [name for name in chosen if name not in SETS] + [name for name in corners if name not in CORNERS]
    if unknown:
        print(f"sizing: unknown set or corner {', '.join(unknown)}", file=sys.stderr)
        return 2
    try:
        for name in chosen:
            netlist(SETS[name], args.extracted)
    except (SizingError, circuits.DescriptionError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 2
    jobs = [(name, bench, corner) for name in chosen for bench in BENCHES for corner in corners]
    results = {}
    with concurrent.futures.ProcessPoolExecutor(max_workers=args.jobs) as pool:
        futures = {job: pool.submit(run, Path(args.out, *job), job[1], job[2], SETS[job[0]], args.extracted)
                   for job in jobs}
        try:
            for job in jobs:
                results[job] = futures[job].result()
                print(" ".join(job), " ".join(f"{key}={value:.4g}" for key, value in results[job].items()),
                      flush=True)
        except SizingError as error:
            print(f"sizing: {error}", file=sys.stderr)
            return 1
    if args.report:
        write_atomic(args.report, report(results, chosen, args.extracted))
    return 0


if __name__ == "__main__":
    sys.exit(main())
