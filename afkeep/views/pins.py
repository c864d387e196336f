"""The template's pin rule, read from a LEF file: every signal pin is reached from
at least two inner vertical tracks.

A track reaches a pin where a Via1 cut with its least Metal1 enclosure fits inside
the pin's Metal1, centred on the track. Metal2 clearance around that
point is not judged here.
"""

import sys

import klayout.db as db

from .. import template as t
from ..layout import tech

LANDING = tech.VIA1 / 2 + tech.METAL1_ENCLOSES_VIA1
NEEDED = 2


class LefError(ValueError):
    pass


def read(text, source="LEF"):
    """{macro: {"width": um, "pins": {pin: {"use": str, "rects": [(layer, x0, y0, x1, y1)]}}}}."""
    macros, macro, pin, layer = {}, None, None, None
    for number, raw in enumerate(text.splitlines(), 1):
        words = raw.replace(";", " ").split()
        if not words or words[0].startswith("#"):
            continue
        where = f"{source} line {number}"
        key = words[0]
        try:
            if key == "MACRO":
                macro = macros.setdefault(words[1], {"width": None, "pins": {}})
            elif key == "SIZE" and macro is not None and pin is None:
                macro["width"] = float(words[1])
            elif key == "PIN" and macro is not None:
                pin = macro["pins"].setdefault(words[1], {"use": "SIGNAL", "rects": []})
            elif key == "USE" and pin is not None:
                pin["use"] = words[1]
            elif key == "LAYER" and pin is not None:
                layer = words[1]
            elif key == "RECT" and pin is not None:
                if len(words) != 5:
                    raise ValueError
                pin["rects"].append((layer, *map(float, words[1:5])))
            elif key == "END" and len(words) > 1 and pin is not None and words[1] in macro["pins"]:
                pin, layer = None, None
            elif key == "END" and len(words) > 1 and macro is not None and words[1] in macros:
                macro = None
        except (IndexError, ValueError):
            raise LefError(f"{where}: cannot read {raw.strip()!r}") from None
    for name, found in macros.items():
        if found["width"] is None:
            raise LefError(f"{source}: MACRO {name} has no SIZE")
    return macros


def reaching(width, rects):
    """The inner tracks from which a via can land on these Metal1 rectangles."""
    def unit(value):
        return round(value / tech.DBU)

    metal = db.Region()
    for layer, x0, y0, x1, y1 in rects:
        if layer == "Metal1":
            metal.insert(db.Box(unit(x0), unit(y0), unit(x1), unit(y1)))
    metal.merge()
    found = []
    for track in t.inner_tracks(width):
        # the heights along the track where the metal spans the whole landing width
        strip = db.Box(unit(track - LANDING), unit(-10), unit(track + LANDING), unit(t.HEIGHT + 10))
        blocked = sorted((polygon.bbox().bottom, polygon.bbox().top) for polygon in (db.Region(strip) - metal).each())
        reach, longest = strip.bottom, 0
        for bottom, top in blocked:
            longest = max(longest, bottom - reach)
            reach = max(reach, top)
        longest = max(longest, strip.top - reach)
        if longest >= unit(2 * LANDING):
            found.append(track)
    return found


def check(text, source="LEF"):
    """A line for each signal pin that fewer than two inner tracks reach; empty when all pass."""
    problems = []
    macros = read(text, source)
    if not macros:
        raise LefError(f"{source}: no MACRO")
    for name, macro in macros.items():
        for pin, found in macro["pins"].items():
            if found["use"] in ("POWER", "GROUND"):
                continue
            tracks = reaching(macro["width"], found["rects"])
            if len(tracks) < NEEDED:
                problems.append(f"{name}/{pin}: reached from {len(tracks)} inner tracks {tracks}, needs {NEEDED}")
    return problems


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python -m afkeep.views.pins LEF", file=sys.stderr)
        return 2
    try:
        with open(argv[0]) as handle:
            problems = check(handle.read(), argv[0])
    except (OSError, LefError) as error:
        print(f"pins: {error}", file=sys.stderr)
        return 2
    for line in problems:
        print(line)
    print("pin access: " + ("FAIL" if problems else "pass"))
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
