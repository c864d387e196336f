"""The template's pin rule, read from a LEF file: every signal pin has Via1
landings on at least two inner vertical tracks that a router can leave on Metal2.

A landing on a track needs a Via1 cut with its Metal1 pad inside the pin's own
Metal1, a Metal2 pad clear of every other Metal2 in the cell, and a clear Metal2
run along the track through that pad at least as long as Metal2's minimum area
allows. Lengths are kept in integer database units (1 nm).
"""

import sys
from collections import namedtuple
from decimal import Decimal
from math import isqrt

import klayout.db as db

from .. import template as t
from ..layout import tech


def unit(value):
    return round(value / tech.DBU)


def micron(value):
    return round(value * tech.DBU, 3)


NEEDED = 2
CUT = unit(tech.VIA1)
METAL1_PADS = ((CUT + 2 * unit(tech.METAL1_ENCLOSES_VIA1), CUT + 2 * unit(tech.METAL1_ENDCAP_VIA1)),
               (CUT + 2 * unit(tech.METAL1_ENDCAP_VIA1), CUT + 2 * unit(tech.METAL1_ENCLOSES_VIA1)))
METAL2_PAD = CUT + 2 * unit(tech.METAL2_ENDCAP_VIA1)
WIRE = unit(tech.METAL2_WIDTH)
SPACE = unit(tech.METAL2_SPACE)
RUN = round(tech.METAL2_AREA / tech.DBU ** 2 / WIRE)

# M2.e is taken without its 1 um parallel-run condition, so that a short run beside
# a wide shape is judged on the safe side
WIDE = unit(tech.METAL2_WIDE)
WIDE_SPACE = unit(tech.METAL2_WIDE_SPACE)

Landing = namedtuple("Landing", "track y run fault")


class LefError(ValueError):
    pass


def database(word):
    value = Decimal(word) / Decimal(str(tech.DBU))
    if value != value.to_integral_value():
        raise ValueError
    return int(value)


def read(text, source="LEF"):
    """{macro: {"width": nm, "height": nm, "pins": {pin: {"use": str, "rects": [(layer, x0, y0, x1, y1)]}},
    "obstruction": [(layer, x0, y0, x1, y1)]}}, with lengths in database units."""
    macros, macro, pin, block, layer = {}, None, None, None, None
    for number, raw in enumerate(text.splitlines(), 1):
        words = raw.replace(";", " ").split()
        if not words or words[0].startswith("#"):
            continue
        where = f"{source} line {number}"
        key = words[0]
        try:
            if key == "MACRO":
                macro = macros.setdefault(words[1], {"width": None, "height": None, "pins": {}, "obstruction": []})
            elif key == "SIZE" and macro is not None and pin is None:
                if len(words) != 4 or words[2] != "BY":
                    raise ValueError
                macro["width"], macro["height"] = database(words[1]), database(words[3])
            elif key == "PIN" and macro is not None:
                pin = macro["pins"].setdefault(words[1], {"use": "SIGNAL", "rects": []})
            elif key == "USE" and pin is not None:
                pin["use"] = words[1]
            elif key == "PORT" and pin is not None:
                block, layer = pin["rects"], None
            elif key == "OBS" and macro is not None and pin is None:
                block, layer = macro["obstruction"], None
            elif key == "LAYER" and block is not None:
                layer = words[1]
            elif key == "RECT" and block is not None:
                if len(words) != 5 or layer is None:
                    raise ValueError
                x0, y0, x1, y1 = map(database, words[1:5])
                block.append((layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))
            elif key in ("POLYGON", "PATH", "VIA") and block is not None:
                raise ValueError
            elif key == "END" and len(words) == 1 and block is not None:
                block, layer = None, None
            elif key == "END" and len(words) > 1 and pin is not None and words[1] in macro["pins"]:
                pin, block = None, None
            elif key == "END" and len(words) > 1 and macro is not None and words[1] in macros:
                macro, pin, block = None, None, None
        except (IndexError, ValueError, ArithmeticError):
            raise LefError(f"{where}: cannot read {raw.strip()!r}") from None
    if macro is not None:
        name = next(name for name, found in macros.items() if found is macro)
        raise LefError(f"{source}: MACRO {name} has no END")
    for name, found in macros.items():
        if found["width"] is None:
            raise LefError(f"{source}: MACRO {name} has no SIZE")
    return macros


def region(rects, layer):
    found = db.Region([db.Box(*rect[1:]) for rect in rects if rect[0] == layer])
    found.merge()
    return found


def boxes(found):
    return [polygon.bbox() for polygon in found.decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each()]


def obstacles(macro, name):
    """Every Metal2 rectangle that is not the pin's own, each with the space it asks for."""
    rects = [rect for other, found in macro["pins"].items() if other != name for rect in found["rects"]]
    metal = region(rects + macro["obstruction"], "Metal2")
    wide = metal.sized(-WIDE // 2).sized(WIDE // 2)
    return [(box, SPACE) for box in boxes(metal)] + [(box, WIDE_SPACE) for box in boxes(wide)]


def centres(metal, track):
    """Closed ranges of heights at which a Via1 centred on the track lands inside the metal."""
    if metal.is_empty():
        return []
    frame = metal.bbox()
    found = []
    for across, along in METAL1_PADS:
        strip = db.Box(track - across // 2, frame.bottom - 1, track + across // 2, frame.top + 1)
        uncovered = sorted((polygon.bbox().bottom, polygon.bbox().top) for polygon in (db.Region(strip) - metal).each())
        reach = strip.bottom
        for bottom, top in uncovered + [(strip.top, strip.top)]:
            if bottom - reach >= along:
                found.append((reach + along // 2, bottom - along // 2))
            reach = max(reach, top)
    return sorted(found)


def runs(track, blocking, height):
    """Closed ranges along the track, within the cell, that a Metal2 wire centred on it can fill."""
    blocked = []
    for box, space in blocking:
        gap = max(box.left - (track + WIRE // 2), (track - WIRE // 2) - box.right, 0)
        if gap >= space:
            continue
        # least vertical gap that keeps the corner-to-corner distance
        rise = isqrt(space * space - gap * gap - 1) + 1
        blocked.append((box.bottom - rise, box.top + rise))
    found, reach = [], 0
    for bottom, top in sorted(blocked) + [(height, height)]:
        if bottom > reach:
            found.append((reach, min(bottom, height)))
        reach = max(reach, top)
    return found


def best_landing(track, reach, run):
    """The landing with the longest run on one track, the lowest of equal ones."""
    best = None
    for low, high in run:
        for first, last in reach:
            first, last = max(first, low + METAL2_PAD // 2), min(last, high - METAL2_PAD // 2)
            if first <= last and (best is None or high - low > best[1]):
                best = ((first + last) // 2, high - low)
    if best is None:
        return Landing(micron(track), None, 0, "the Metal2 pad is not clear of other Metal2")
    y, length = best
    fault = "" if length >= RUN else f"Metal2 run {micron(length)} is shorter than {micron(RUN)}"
    return Landing(micron(track), micron(y), micron(length), fault)


def pin_access(macro, name):
    """A Landing for each inner track that lands a Via1 on the pin's Metal1."""
    rects = macro["pins"][name]["rects"]
    metal = region(rects, "Metal1")
    blocking = obstacles(macro, name)
    height = macro["height"]
    found = []
    for track in t.inner_tracks(micron(macro["width"])):
        track = unit(track)
        reach = centres(metal, track)
        if reach:
            found.append(best_landing(track, reach, runs(track, blocking, height)))
    return found


def crossings(macro):
    """(tracks, tracks free over the whole height, tracks free over the pin band) of the cell's vertical tracks,
    free meaning that a Metal2 wire on the track keeps its spacing from all of the cell's Metal2."""
    blocking = obstacles(macro, None)
    height = macro["height"]
    band = (unit(t.PIN_BAND[0]), unit(t.PIN_BAND[1]))
    tracks = [unit(track) for track in t.tracks(micron(macro["width"]))]
    whole, middle = [], []
    for track in tracks:
        found = runs(track, blocking, height)
        if any(low <= 0 and high >= height for low, high in found):
            whole.append(micron(track))
        if any(low <= band[0] and high >= band[1] for low, high in found):
            middle.append(micron(track))
    return [micron(track) for track in tracks], whole, middle


def access(text, source="LEF"):
    """{macro: {pin: [Landing]}} for every signal pin, lengths in um."""
    macros = read(text, source)
    if not macros:
        raise LefError(f"{source}: no MACRO")
    return {name: {pin: pin_access(macro, pin) for pin, found in macro["pins"].items()
                   if found["use"] not in ("POWER", "GROUND")}
            for name, macro in macros.items()}


def check(text, source="LEF"):
    """A line for each signal pin that fewer than two inner tracks reach; empty when all pass."""
    problems = []
    for name, pins in access(text, source).items():
        for pin, found in pins.items():
            good = [landing.track for landing in found if not landing.fault]
            if len(good) >= NEEDED:
                continue
            line = f"{name}/{pin}: reached from {len(good)} inner tracks {good}, needs {NEEDED}"
            faults = [f"track {landing.track}: {landing.fault}" for landing in found if landing.fault]
            if not found:
                faults = ["no inner track lands a Via1 on its Metal1"]
            problems.append("; ".join([line] + faults))
    return problems


def table(text, source="LEF"):
    lines = []
    for name, pins in access(text, source).items():
        for pin, found in pins.items():
            for landing in found or [Landing(None, None, 0, "no Via1 landing")]:
                y = "-" if landing.y is None else landing.y
                lines.append(f"{name} {pin} {landing.track} {y} {landing.run} {landing.fault or 'ok'}")
    return lines


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    listing = argv[:1] == ["--list"]
    if listing:
        argv = argv[1:]
    if len(argv) != 1:
        print("usage: python -m afkeep.views.pins [--list] LEF", file=sys.stderr)
        return 2
    try:
        with open(argv[0]) as handle:
            text = handle.read()
        if listing:
            print("macro pin track y run verdict")
            for line in table(text, argv[0]):
                print(line)
            print("macro tracks free_whole_height free_over_pin_band")
            for name, macro in read(text, argv[0]).items():
                tracks, whole, middle = crossings(macro)
                print(f"{name} {len(tracks)} {len(whole)} {len(middle)}")
        problems = check(text, argv[0])
    except (OSError, LefError) as error:
        print(f"pins: {error}", file=sys.stderr)
        return 2
    except UnicodeDecodeError:
        print(f"pins: {argv[0]}: not a text file", file=sys.stderr)
        return 2
    for line in problems:
        print(line)
    print("pin access: " + ("FAIL" if problems else "pass"))
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
