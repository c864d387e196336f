"""afkeep_inv_1 and the ring cells drawn by c4m-flexcell on the Afkeep template, as GDS for signoff.

    python -m afkeep.flexcell.route [--out build/pdkmaster] [--cells afkeep_inv_1 ...]

It runs in a Python that holds PDKMaster, c4m-flexcell and c4m-pdk-ihpsg13g2 beside klayout.
"""

import argparse
import os
import shutil
import sys
import tempfile
import warnings
from collections import namedtuple
from decimal import Decimal, InvalidOperation
from importlib import metadata
from pathlib import Path
from types import SimpleNamespace

import klayout.db as db

from .. import template as t
from ..layout import tech
from ..views.lef import number

PACKAGES = ("PDKMaster", "c4m-flexcell", "c4m-pdk-ihpsg13g2", "pdkmaster-io-klayout", "klayout")
INVERTER = "afkeep_inv_1"
RAILS = {"vdd": "VDD", "vss": "VSS"}

# each Afkeep cell as a flexcell factory call, with the port that each flexcell net becomes.
# Drive 0 draws both devices at the canvas's minimum widths, which are set to the schematic's.
CELLS = {
    "afkeep_inv_1": ("inv", {"drive": 0}, {"i": "A", "nq": "Y", **RAILS}),
    "afkeep_tap_1": ("fill", {"well_tie": True, "width": 3}, RAILS),
    "afkeep_fill_1": ("fill", {"width": 1}, RAILS),
    "afkeep_fill_2": ("fill", {"width": 2}, RAILS),
    "afkeep_fill_4": ("fill", {"width": 4}, RAILS),
}

# kit primitives of the schematic's models
DEVICES = {"sg13_lv_nmos": "sg13g2_lv_nmos", "sg13_lv_pmos": "sg13g2_lv_pmos"}

UNCOVERED = ("rails centred on the bottom and top cell edges",
             "guard rings (edge strips, middle strips and edge bars)",
             f"NWell top at {number(t.NWELL_TOP)} um and {number(t.NWELL_SIDE)} um past each side",
             "pSD edge, middle and PMOS strips",
             "NMOS and PMOS device zones and gate contact rows",
             f"vertical Metal2 tracks at {number(t.VERTICAL_OFFSET)} + k*{number(t.VERTICAL_PITCH)} um")

Generated = namedtuple("Generated", "flexcell width height nets devices cell")


class RouteError(Exception):
    def __init__(self, stage, detail):
        super().__init__(f"{stage}: {detail}")
        self.stage = stage


def unit(value):
    return round(value / tech.DBU)


def size(word):
    """A size such as 0.74u, in um."""
    if not word.lower().endswith("u"):
        raise ValueError(word)
    try:
        value = Decimal(word[:-1])
    except InvalidOperation:
        raise ValueError(word) from None
    if not value.is_finite() or value <= 0:
        raise ValueError(word)
    return float(value)


def schematic(text, source, name):
    """(ports, [(model, w, l)]) of the cell's subcircuit, the netlist's only one, sizes in um."""
    ports, devices, inside, ended = None, [], False, False
    for count, raw in enumerate(text.splitlines(), 1):
        words = raw.split()
        if not words or words[0].startswith("*"):
            continue
        where = f"{source} line {count}"
        key = words[0].lower()
        if key == ".subckt" and ports is None and len(words) > 2 and words[1] == name:
            ports, inside = words[2:], True
        elif key == ".ends" and inside:
            inside, ended = False, True
        elif key.startswith("x") and inside:
            values = dict(word.lower().split("=", 1) for word in words if "=" in word)
            terminals = [word for word in words[1:] if "=" not in word]
            try:
                devices.append((terminals[-1], size(values["w"]), size(values["l"])))
            except (IndexError, KeyError, ValueError):
                raise RouteError("schematic", f"{where}: cannot read {raw.strip()!r}") from None
        else:
            raise RouteError("schematic", f"{where}: cannot read {raw.strip()!r}")
    if ports is None:
        raise RouteError("schematic", f"{source}: no .subckt {name} line with ports")
    if not ended:
        raise RouteError("schematic", f"{source}: the subcircuit has no .ends")
    return ports, devices


def inverter_sizes(devices, source):
    """{kit primitive: (w, l)} of a netlist that has exactly one device of each model in DEVICES."""
    found = {}
    for model, width, length in devices:
        if model not in DEVICES:
            raise RouteError("schematic", f"{source}: model {model} is none of {', '.join(DEVICES)}")
        if DEVICES[model] in found:
            raise RouteError("schematic", f"{source}: more than one {model}, and the canvas takes one size of each")
        found[DEVICES[model]] = (width, length)
    missing = [model for model, primitive in DEVICES.items() if primitive not in found]
    if missing:
        raise RouteError("schematic", f"{source}: no {' or '.join(missing)}")
    return found


def read_schematics(pattern, names):
    found = {}
    for name in names:
        path = Path(pattern.replace("{cell}", name))
        try:
            text = path.read_text()
        except (OSError, UnicodeDecodeError) as error:
            raise RouteError("schematic", f"{path}: cannot read it ({error})") from None
        found[name] = schematic(text, str(path), name)
    return found


def versions():
    found = {}
    for package in PACKAGES:
        try:
            found[package] = metadata.version(package)
        except metadata.PackageNotFoundError:
            found[package] = "not installed"
    return found


def load():
    """The route's modules; any failure to import them is the route's first result."""
    try:
        from c4m.flexcell import factory
        from c4m.pdk import ihpsg13g2
        from pdkmaster.design import library
        from pdkmaster.io.klayout import export2db, merge
    except Exception as error:
        raise RouteError("import", f"{type(error).__name__}: {error} (in {sys.executable}; the route needs "
                                   f"{', '.join(PACKAGES[:3])})") from None
    return SimpleNamespace(factory=factory, pdk=ihpsg13g2, library=library, export2db=export2db, merge=merge)


def canvas_arguments(sizes, rail_width=t.RAIL_WIDTH):
    nmos, pmos = sizes["sg13g2_lv_nmos"], sizes["sg13g2_lv_pmos"]
    steps = rail_width / t.GRID
    if rail_width <= 0 or abs(steps - round(steps)) > 1e-6:
        raise RouteError("template parameter", f"rail width {rail_width} um is not a positive multiple of "
                                               f"the {number(t.GRID)} um grid")
    if unit(nmos[1]) != unit(pmos[1]):
        raise RouteError("template parameter", f"gate lengths {number(nmos[1])} and {number(pmos[1])} um differ, "
                                               "and the canvas takes one l")
    return {"nmos_min_w": nmos[0], "pmos_min_w": pmos[0], "l": nmos[1],
            "cell_height": t.HEIGHT, "cell_horplacement_grid": t.SITE_WIDTH,
            "m1_vssrail_width": rail_width, "m1_vddrail_width": rail_width,
            "well_edge_height": t.NWELL_EDGE}


def make_canvas(packages, arguments):
    pdk = packages.pdk
    try:
        primitives = pdk.tech.primitives
        canvas = packages.factory.StdCellCanvas(tech=pdk.tech, nmos=primitives["sg13g2_lv_nmos"],
                                                pmos=primitives["sg13g2_lv_pmos"], **arguments)
        gauge = canvas.routinggauge
        pitch, height = gauge.pingrid_pitch, gauge.row_height
    except Exception as error:
        raise RouteError("template parameter", f"StdCellCanvas: {type(error).__name__}: {error}") from None
    if unit(pitch) != unit(t.SITE_WIDTH) or unit(height) != unit(t.HEIGHT):
        raise RouteError("template parameter", f"the routing gauge has pitch {number(pitch)} and row height "
                                               f"{number(height)} um, not {number(t.SITE_WIDTH)} and "
                                               f"{number(t.HEIGHT)}")
    return canvas


def generate(packages, canvas, names):
    pdk = packages.pdk
    library = packages.library.RoutingGaugeLibrary(name="AfkeepFlexcell", tech=pdk.tech,
                                                   routinggauge=canvas.routinggauge)
    factory = packages.factory.StdCellFactory(lib=library, cktfab=pdk.cktfab, layoutfab=pdk.layoutfab, canvas=canvas)
    found = {}
    for name in names:
        maker, arguments, _ = CELLS[name]
        call = f"{maker}({', '.join(f'{key}={value}' for key, value in arguments.items())})"
        try:
            cell = getattr(factory, maker)(**arguments)
            box = cell.layout.boundary
            nets = [net.name for net in cell.circuit.ports]
            devices = [(instance.prim.name, instance.params["w"], instance.params["l"])
                       for instance in cell.circuit.instances]
        except Exception as error:
            raise RouteError("generation", f"{name} from {call}: {type(error).__name__}: {error}") from None
        if unit(box.left) != 0 or unit(box.bottom) != 0:
            raise RouteError("generation", f"{name} from {call}: the boundary starts at {box.left}, {box.bottom}, "
                                           "not at the origin")
        found[name] = Generated(cell.name, box.right, box.top, nets, devices, cell)

    # shapes are merged in the library, as the packages' own GDS task does before it exports
    try:
        packages.merge(library)
    except Exception as error:
        raise RouteError("generation", f"merge: {type(error).__name__}: {error}") from None
    return found


def judge(name, generated, ports, devices):
    """Problems of a generated cell against the template and its schematic; empty when it agrees."""
    problems = []
    if unit(generated.height) != unit(t.HEIGHT):
        problems.append(f"height {number(generated.height)} um is not the row height {number(t.HEIGHT)}")
    if unit(generated.width) <= 0 or unit(generated.width) % unit(t.SITE_WIDTH):
        problems.append(f"width {number(generated.width)} um is not a whole number of {number(t.SITE_WIDTH)} um sites")

    renamed = CELLS[name][2]
    if sorted(generated.nets) != sorted(renamed):
        problems.append(f"flexcell ports {' '.join(sorted(generated.nets))}, expected {' '.join(sorted(renamed))}")
    elif sorted(renamed.values()) != sorted(ports):
        problems.append(f"ports become {' '.join(sorted(renamed.values()))}, "
                        f"the schematic has {' '.join(sorted(ports))}")

    drawn = sorted((kind, unit(width), unit(length)) for kind, width, length in generated.devices)
    wanted = sorted((DEVICES.get(model, model), unit(width), unit(length)) for model, width, length in devices)
    if drawn != wanted:
        def listing(found):
            return ", ".join(f"{kind} w {number(width * tech.DBU)} l {number(length * tech.DBU)}"
                             for kind, width, length in found) or "none"
        problems.append(f"devices {listing(drawn)}, the schematic has {listing(wanted)}")
    return problems


def rename(layout, old, new, ports, width, height):
    """Gives the exported cell its Afkeep name, its labels the Afkeep ports and a prBoundary; no other shape changes."""
    top = layout.cell(old)
    if top is None:
        raise RouteError("export", f"{new}: the exported layout has no cell {old}")
    if layout.cell(new) is not None:
        raise RouteError("export", f"{new}: the exported layout already has a cell {new}")
    top.name = new

    labelled = set()
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each():
            if not shape.is_text():
                continue
            if shape.text_string not in ports:
                raise RouteError("export", f"{new}: label {shape.text_string!r} on {layout.get_info(index)} "
                                           f"is none of the flexcell ports {' '.join(sorted(ports))}")
            labelled.add(shape.text_string)
            shape.text_string = ports[shape.text_string]
    missing = sorted(set(ports) - labelled)
    if missing:
        raise RouteError("export", f"{new}: no label for flexcell port {' '.join(missing)}")

    boundary = layout.layer(*tech.LAYERS["prBoundary"])
    top.shapes(boundary).insert(db.Box(0, 0, unit(width), unit(height)))
    return top


def export(packages, generated, name, path):
    pdk = packages.pdk
    try:
        layout = packages.export2db(generated.cell, gds_layers=pdk.gds_layers, textgds_layers=pdk.textgds_layers,
                                    add_pin_label=True, merge=False)
    except Exception as error:
        raise RouteError("export", f"{name}: export2db: {type(error).__name__}: {error}") from None
    rename(layout, generated.flexcell, name, CELLS[name][2], generated.width, generated.height)
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    layout.write(str(path), options)


def report(names, found, arguments, out, pattern, said):
    source = pattern.replace("{cell}", INVERTER)
    netlists = pattern.replace("{cell}", "*")
    lines = [f"<!-- generated by afkeep.flexcell.route from afkeep.template and {netlists} -->",
             "# PDKMaster route", "",
             "c4m-flexcell drew the cells below on the Afkeep template, and the route wrote each as GDS for "
             f"signoff to judge. Python {sys.version.split()[0]} ran it with these packages.", "",
             "| Package | Version |", "|---|---|"]
    lines += [f"| {package} | {version} |" for package, version in versions().items()]

    lines += ["", "## Template", "", "| Template item | Afkeep | Canvas argument |", "|---|---|---|",
              f"| Row height | {number(t.HEIGHT)} um | cell_height {number(arguments['cell_height'])} |",
              f"| Site width | {number(t.SITE_WIDTH)} um | cell_horplacement_grid "
              f"{number(arguments['cell_horplacement_grid'])} |",
              f"| Rail width | {number(t.RAIL_WIDTH)} um | m1_vssrail_width and m1_vddrail_width "
              f"{number(arguments['m1_vssrail_width'])} |",
              f"| NWell lower edge | {number(t.NWELL_EDGE)} um | well_edge_height "
              f"{number(arguments['well_edge_height'])} |",
              f"| Inverter NMOS | from {source} | nmos_min_w {number(arguments['nmos_min_w'])}, "
              f"l {number(arguments['l'])} |",
              f"| Inverter PMOS | from {source} | pmos_min_w {number(arguments['pmos_min_w'])}, "
              f"l {number(arguments['l'])} |", "",
              *([f"The rails are {number(arguments['m1_vssrail_width'])} um wide, not the template's "
                 f"{number(t.RAIL_WIDTH)} um, as --rail-width asked.", ""]
                if unit(arguments["m1_vssrail_width"]) != unit(t.RAIL_WIDTH) else []),
              "The canvas has no argument for the other template items, so the flexcell cells are drawn without "
              "regard to them:", ""]
    lines += [f"* {item}" for item in UNCOVERED]

    lines += ["", "## Cells", "", "| Afkeep cell | flexcell cell | Size (um) | Devices | Ports | GDS |",
              "|---|---|---|---|---|---|"]
    for name in names:
        generated = found[name]
        devices = ", ".join(f"{kind} w {number(width)} l {number(length)}"
                            for kind, width, length in generated.devices) or "none"
        ports = ", ".join(f"{net} as {port}" for net, port in CELLS[name][2].items())
        lines.append(f"| {name} | {generated.flexcell} | {number(generated.width)} x {number(generated.height)} | "
                     f"{devices} | {ports} | {out / (name + '.gds')} |")
    lines += ["", "Each cell agrees with its schematic in ports and device sizes, and with the template in height "
              "and site width. The export renamed the cell and its port labels and added the cell boundary on "
              f"prBoundary ({'/'.join(map(str, tech.LAYERS['prBoundary']))}). It changed no other shape.", ""]
    if said:
        lines += ["The packages warned while the route ran:", ""] + [f"* {line}" for line in said] + [""]
    lines += ["## LEF", "",
              "The route writes no LEF, because the installed packages have no LEF writer. c4m-flexcell has an "
              "export to Coriolis through pdkmaster.io.coriolis, a separate package that this route does not "
              "install.", ""]
    return "\n".join(lines)


def outputs(out):
    return [out / f"{name}.gds" for name in CELLS] + [out / "report.md"]


def run(out, names, pattern, rail_width=t.RAIL_WIDTH):
    """Writes the GDS of each named cell and report.md into out; returns the report's text."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    for stale in outputs(out):
        stale.unlink(missing_ok=True)

    wanted = sorted(set(names) | {INVERTER}, key=list(CELLS).index)
    schematics = read_schematics(pattern, wanted)
    sizes = inverter_sizes(schematics[INVERTER][1], pattern.replace("{cell}", INVERTER))
    arguments = canvas_arguments(sizes, rail_width)
    with warnings.catch_warnings(record=True) as caught:
        warnings.simplefilter("always")
        packages = load()
        canvas = make_canvas(packages, arguments)
        found = generate(packages, canvas, names)
    said = sorted({f"{Path(warning.filename).name}:{warning.lineno}: {warning.category.__name__}: {warning.message}"
                   for warning in caught})
    for name in names:
        problems = judge(name, found[name], *schematics[name])
        if problems:
            raise RouteError("generation", f"{name} from {found[name].flexcell}: " + "; ".join(problems))

    staging = Path(tempfile.mkdtemp(prefix=".staging.", dir=out))
    try:
        for name in names:
            export(packages, found[name], name, staging / f"{name}.gds")
        text = report(names, found, arguments, out, pattern, said)
        (staging / "report.md").write_text(text)
        # the report goes last, so that a report beside the GDS means the run finished
        for name in names:
            os.replace(staging / f"{name}.gds", out / f"{name}.gds")
        os.replace(staging / "report.md", out / "report.md")
    finally:
        shutil.rmtree(staging, ignore_errors=True)
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m afkeep.flexcell.route")
    parser.add_argument("--out", default="build/pdkmaster", help="run folder")
    parser.add_argument("--cells", nargs="+", default=[INVERTER], choices=list(CELLS))
    parser.add_argument("--schematic", default="cells/{cell}.spice", help="netlist of each cell, with {cell}")
    parser.add_argument("--rail-width", type=float, default=t.RAIL_WIDTH,
                        help=f"um of Metal1 for each rail; the template's is {number(t.RAIL_WIDTH)}")
    args = parser.parse_args(argv)
    if "{cell}" not in args.schematic:
        parser.error(f"--schematic {args.schematic} has no {{cell}}")
    names = list(dict.fromkeys(args.cells))
    try:
        text = run(args.out, names, args.schematic, args.rail_width)
    except RouteError as error:
        print(f"flexcell: {error}", file=sys.stderr)
        print(f"pdkmaster route: FAIL at {error.stage}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"flexcell: {error}", file=sys.stderr)
        print("pdkmaster route: FAIL at writing", file=sys.stderr)
        return 2
    print(text, end="")
    print("pdkmaster route: done")
    return 0


if __name__ == "__main__":
    sys.exit(main())
