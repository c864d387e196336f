"""Build every view of the named cells (default: all) into a build folder.

    python -m afkeep.build [--out build] [CELL ...]

Everything is generated in memory first, so a bad cell name or description stops
the run before any file is written.
"""

import argparse
import os
import sys
import tempfile
from pathlib import Path

from . import cells as library
from . import circuit as circuits
from . import template as t
from .layout.canvas import Canvas
from .layout.frame import draw_frame
from .char import liberty as liberty_file
from .char import logic
from .views import lef, numbers, spice, tracks, verilog

LEF_CLASS = {"afkeep_tap_1": "CORE WELLTAP", "afkeep_fill_1": "CORE SPACER", "afkeep_fill_2": "CORE SPACER",
             "afkeep_fill_4": "CORE SPACER"}

# VPW is a bias on one gate, routed as an ordinary net from a block port (doc/block.rst)
LEF_PINS = {"afkeep_pulse_1": {"VPW": {"use": "ANALOG", "direction": "INPUT"}}}


UMASK = os.umask(0)
os.umask(UMASK)


TYPICAL = "lib/afkeep_tt.lib"


class BuildError(Exception):
    pass


def draw(cell, circuit):
    canvas = Canvas(cell.name)
    canvas.width = round(cell.sites * t.SITE_WIDTH, 3)
    draw_frame(canvas, canvas.width, pmos=cell.pmos, bars=cell.bars)
    cell.draw(canvas, circuit)
    return canvas


def specify(chosen, path):
    """The specify delays of each cell with arcs, from the typical Liberty file."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BuildError(f"{path}: {error.strerror}; the Verilog view takes its delays from it") from None
    delays = {}
    try:
        listed = {name for name, _ in liberty_file.blocks(text, "cell", path)}
        for cell in chosen:
            if not cell.outputs or not cell.timed:
                continue
            # a cell that is new to the library is built once before its first characterisation
            if cell.name not in listed:
                print(f"afkeep.build: warning: {path} has no cell {cell.name}, so its Verilog model has no "
                      "specify block until the Liberty is characterised and the views are built again",
                      file=sys.stderr)
                continue
            arcs = logic.Cell(cell.name, list(cell.inputs), dict(cell.outputs), logic.pairs(cell.legal)).arcs()
            delays[cell.name] = [(arc.related, arc.output, *(point(text, cell.name, arc, kind, path)
                                                             for kind in ("cell_rise", "cell_fall")), arc.when)
                                 for arc in arcs]
    except (liberty_file.LibertyError, logic.LogicError) as error:
        raise BuildError(str(error)) from None
    return delays


def point(text, name, arc, kind, path):
    body = liberty_file.timing(text, name, arc.output, arc.related, path, arc.when)
    try:
        return liberty_file.point(body, kind, verilog.SPECIFY_SLEW, verilog.SPECIFY_LOAD, path)
    except liberty_file.LibertyError:
        raise BuildError(f"{path}: {name} {kind} from {arc.related} has no point at {verilog.SPECIFY_SLEW} ns and "
                         f"{verilog.SPECIFY_LOAD} pF") from None


def generate(names, typical=TYPICAL):
    """{relative path: text or Canvas} for the named cells."""
    try:
        chosen = [library.get(name) for name in names]
    except library.UnknownCell as error:
        raise BuildError(str(error)) from None
    files, canvases = {}, []
    for cell in chosen:
        try:
            circuit = circuits.parse(cell.name, cell.description)
        except circuits.DescriptionError as error:
            raise BuildError(f"bad circuit description: {error}") from None
        try:
            canvas = draw(cell, circuit)
        except ValueError as error:
            raise BuildError(f"{cell.name}: layout: {error}") from None
        canvases.append((canvas, circuit.ports))
        files[f"gds/{cell.name}.gds"] = canvas
        files[f"cells/{cell.name}.spice"] = spice.subckt(circuit, cell.source)
    try:
        macros = [lef.macro(canvas, LEF_CLASS.get(canvas.name, "CORE"), ports, LEF_PINS.get(canvas.name))
                  for canvas, ports in canvases]
    except ValueError as error:
        raise BuildError(f"LEF: {error}") from None
    files["lef/afkeep.lef"] = lef.library(macros)
    files["lef/afkeep_tracks.tcl"] = tracks.commands()
    try:
        files["verilog/afkeep.v"] = verilog.library(chosen, specify(chosen, typical), typical)
    except ValueError as error:
        raise BuildError(f"Verilog: {error}") from None
    files["doc/template_numbers.rst"] = numbers.table()
    return files


def write(files, out):
    out = Path(out)
    staged = []
    try:
        for relative, content in files.items():
            target = out / relative
            target.parent.mkdir(parents=True, exist_ok=True)
            handle, temporary = tempfile.mkstemp(dir=target.parent, prefix=".", suffix=target.suffix)
            os.close(handle)
            # mkstemp makes the file private, but the views are ordinary files
            os.chmod(temporary, 0o666 & ~UMASK)
            staged.append((temporary, target))
            if isinstance(content, Canvas):
                content.write(temporary)
            else:
                Path(temporary).write_text(content)
    except BaseException:
        for temporary, _ in staged:
            Path(temporary).unlink(missing_ok=True)
        raise
    for temporary, target in staged:
        os.replace(temporary, target)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m afkeep.build", description="Build the Afkeep views.")
    parser.add_argument("--out", default="build")
    parser.add_argument("--liberty", default=TYPICAL, help="the typical Liberty file of the specify delays")
    parser.add_argument("cells", nargs="*")
    arguments = parser.parse_args(argv)
    try:
        files = generate(arguments.cells or list(library.CELLS), arguments.liberty)
    except BuildError as error:
        print(f"afkeep.build: {error}", file=sys.stderr)
        return 2
    write(files, arguments.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
