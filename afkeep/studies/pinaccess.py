"""Pin access of the row cells as OpenROAD's detailed router finds it: every
signal pin needs at least two access points on vertical Metal2 tracks, with
the cell placed in R0 and in MX.

    python -m afkeep.studies.pinaccess [--lef lef/afkeep.lef] [--out build/pinaccess]

flow/pinaccess/pinaccess.tcl places the cells and writes the access points.
This module runs it, reads what it wrote and judges the points.
"""

import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

from .. import template as t
from ..views import pins
from ..views.lef import number
from ..files import write_atomic

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "flow/pinaccess/pinaccess.tcl"
TECH_LEF = "platforms/ihp-sg13g2/lef/sg13g2_tech.lef"
ORIENTATIONS = ("R0", "MX")
NEEDED = 2


class PinAccessError(ValueError):
    pass


def kit_tech_lef():
    return Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / TECH_LEF


def read(text, source):
    """The access point file: units, die, tracks, masters, insts and pins, in database units."""
    found = {"units": None, "die": None, "tracks": None, "masters": {}, "insts": {}, "pins": {}}
    ended = False
    for count, raw in enumerate(text.splitlines(), 1):
        words = raw.split()
        if not words or words[0].startswith("#"):
            continue
        where = f"{source} line {count}"
        if ended:
            raise PinAccessError(f"{where}: text after the end line")
        key, size = words[0], len(words)
        try:
            if key == "end" and size == 1:
                ended = True
            elif key == "units" and size == 2:
                found["units"] = int(words[1])
            elif key == "die" and size == 5:
                found["die"] = tuple(int(word) for word in words[1:])
            elif key == "tracks" and size > 2 and words[1] == "Metal2":
                found["tracks"] = [int(word) for word in words[2:]]
            elif key == "master" and size == 4:
                found["masters"][words[1]] = {"type": words[2], "width": int(words[3])}
            elif key == "inst" and size == 6:
                found["insts"][words[1]] = {"master": words[2], "orient": words[3],
                                            "x": int(words[4]), "y": int(words[5])}
            elif key == "pin" and size == 4 and words[1] in found["insts"]:
                found["pins"][words[1], words[2]] = {"listed": int(words[3]), "points": []}
            elif key == "point" and size == 8 and (words[1], words[2]) in found["pins"] and words[7] in "01":
                point = {"x": int(words[3]), "y": int(words[4]), "layer": words[5], "access": words[6],
                         "preferred": words[7] == "1"}
                found["pins"][words[1], words[2]]["points"].append(point)
            else:
                raise ValueError
        except ValueError:
            raise PinAccessError(f"{where}: cannot read {raw.strip()!r}") from None
    if not ended:
        raise PinAccessError(f"{source}: no end line, so the file is incomplete")
    for key in ("units", "die", "tracks"):
        if found[key] is None:
            raise PinAccessError(f"{source}: no {key} line")
    for (inst, pin), record in found["pins"].items():
        if len(record["points"]) != record["listed"]:
            raise PinAccessError(f"{source}: {inst}/{pin} has {len(record['points'])} point lines, "
                                 f"its pin line says {record['listed']}")
    return found


def on_track(x, units):
    offset, pitch = round(t.VERTICAL_OFFSET * units), round(t.VERTICAL_PITCH * units)
    return (x - offset) % pitch == 0


def judge(found, macros, source):
    """(report lines, problems) for the cells of a LEF read by pins.read."""
    units = found["units"]
    x0 = found["die"][0]

    def um(value):
        return number(value / units)

    # the track file against the template
    tracks = found["tracks"]
    pitch = round(t.VERTICAL_PITCH * units)
    if not all(on_track(x - x0, units) for x in tracks) or any(b - a != pitch for a, b in zip(tracks, tracks[1:])):
        raise PinAccessError(f"{source}: the Metal2 tracks are not at {number(t.VERTICAL_OFFSET)} + "
                             f"k*{number(t.VERTICAL_PITCH)} um from the die origin")

    for name in found["masters"]:
        if name not in macros:
            raise PinAccessError(f"{source}: OpenROAD read a cell {name} that the LEF reader did not")
    lines, problems = [], []
    total = on = 0
    for name, macro in macros.items():
        master = found["masters"].get(name)
        if master is None:
            raise PinAccessError(f"{source}: OpenROAD did not read MACRO {name}")
        if not master["type"].startswith("CORE"):
            lines.append(f"{name} is CLASS {master['type']}, not a row cell, and is not judged")
            continue
        signals = [pin for pin, found_pin in macro["pins"].items() if found_pin["use"] not in ("POWER", "GROUND")]
        for orient in ORIENTATIONS:
            placed = sorted(inst for inst, record in found["insts"].items()
                            if record["master"] == name and record["orient"] == orient)
            if not placed:
                raise PinAccessError(f"{source}: {name} is not placed in {orient}")
            if not signals:
                lines.append(f"{name} {orient}: {len(placed)} placed, no signal pins")
                continue
            for inst in placed:
                where = found["insts"][inst]
                lines.append(f"{name} {orient} at {um(where['x'])} {um(where['y'])}")
                for pin in signals:
                    record = found["pins"].get((inst, pin))
                    if record is None:
                        raise PinAccessError(f"{source}: no pin line for {name} {orient} pin {pin}")
                    flags = [on_track(where["x"] + point["x"] - x0, units) for point in record["points"]]
                    good = [point for point, flag in zip(record["points"], flags) if flag]
                    reached = {where["x"] + point["x"] for point in good}
                    lines.append(f"  {pin}: {len(record['points'])} points, {len(good)} on track, "
                                 f"tracks reached {len(reached)}")
                    for point, flag in zip(record["points"], flags):
                        absolute = where["x"] + point["x"]
                        state = "on track" if flag else "off track"
                        lines.append(f"    {um(point['x'])} {um(point['y'])} {point['layer']} {point['access']} "
                                     f"x {um(absolute)} {state}" + (" preferred" if point["preferred"] else ""))
                    total += len(record["points"])
                    on += len(good)
                    if len(good) < NEEDED:
                        problems.append(f"{name} {orient} {pin}: {len(good)} access points on track, needs {NEEDED}")
    judged = {(found["insts"][inst]["master"], pin) for inst, pin in found["pins"]}
    for name, pin in sorted(judged):
        if pin not in macros.get(name, {"pins": {}})["pins"]:
            raise PinAccessError(f"{source}: OpenROAD lists a pin {name}/{pin} that the LEF reader did not")
    lines.append(f"access points on track: {on} of {total}")
    return lines, problems


def run(lef, tracks, tech_lef, folder, openroad="openroad"):
    """Runs OpenROAD in the folder and judges; returns (report text, problems)."""
    for label, path in (("LEF", lef), ("track file", tracks), ("technology LEF", tech_lef)):
        if not Path(path).is_file():
            raise PinAccessError(f"{label} {path} does not exist")
    program = shutil.which(openroad)
    if program is None:
        raise PinAccessError(f"{openroad} is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    points, report, log = folder / "points.txt", folder / "report.txt", folder / "openroad.log"
    for stale in (points, report, log, folder / "points.txt.part", folder / "report.txt.part"):
        stale.unlink(missing_ok=True)

    environment = dict(os.environ, PINACCESS_TECH_LEF=str(Path(tech_lef).resolve()),
                       PINACCESS_LEF=str(Path(lef).resolve()), PINACCESS_TRACKS=str(Path(tracks).resolve()),
                       PINACCESS_POINTS=str(points.resolve()))
    result = subprocess.run([program, "-no_init", "-no_splash", "-exit", "-threads", "1", str(SCRIPT)],
                            cwd=folder, env=environment, capture_output=True, text=True)
    output = result.stdout + result.stderr
    log.write_text(output)
    # the first [ERROR line names the cause, the Tcl error line only its code
    errors = [line.strip() for line in output.splitlines() if line.startswith("[ERROR")]
    errors += [line.strip() for line in output.splitlines() if line.startswith("Error")]
    if result.returncode < 0:
        raise PinAccessError(f"openroad stopped on signal {-result.returncode}, see {log}")
    if result.returncode != 0 or errors:
        detail = errors[0] if errors else "no error line"
        raise PinAccessError(f"openroad exited with status {result.returncode} ({detail}), see {log}")
    if not points.is_file():
        raise PinAccessError(f"openroad wrote no {points}, see {log}")

    found = read(points.read_text(), str(points))
    try:
        macros = pins.read(Path(lef).read_text(), str(lef))
    except pins.LefError as error:
        raise PinAccessError(str(error)) from None
    lines, problems = judge(found, macros, str(points))
    warnings = sorted({line.strip() for line in output.splitlines() if line.startswith("[WARNING")})

    text = [f"# generated by afkeep.studies.pinaccess from {lef}",
            f"OpenROAD pin access on {lef} with {tech_lef} and {tracks}, signal routing on Metal2 to Metal5, "
            "Metal1 pins reached by Via1.",
            "Points are in um from the lower-left corner of the placed cell in its own orientation. A point is "
            f"on track when its absolute x is {number(t.VERTICAL_OFFSET)} + k*{number(t.VERTICAL_PITCH)} um "
            "from the die origin. Access is the router's directions (U is a via up).", ""]
    text += lines
    if warnings:
        text += ["", "OpenROAD warnings:"] + [f"  {line}" for line in warnings]
    text += [""] + problems + ["pin access: " + ("FAIL" if problems else "pass")]
    report_text = "\n".join(text) + "\n"
    write_atomic(report, report_text)
    return report_text, problems


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m afkeep.studies.pinaccess")
    parser.add_argument("--lef", default="lef/afkeep.lef")
    parser.add_argument("--tracks", help="default: afkeep_tracks.tcl beside the LEF")
    parser.add_argument("--tech-lef", help=f"default: $FLOW_HOME/{TECH_LEF}")
    parser.add_argument("--out", default="build/pinaccess", help="run folder")
    parser.add_argument("--openroad", default="openroad")
    args = parser.parse_args(argv)
    tracks = args.tracks or str(Path(args.lef).with_name("afkeep_tracks.tcl"))
    try:
        text, problems = run(args.lef, tracks, args.tech_lef or kit_tech_lef(), args.out, args.openroad)
    except (OSError, PinAccessError) as error:
        print(f"pinaccess: {error}", file=sys.stderr)
        print("pin access: ERROR", file=sys.stderr)
        return 2
    print(text, end="")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
