"""A PNG of a routed block, drawn by KLayout without a window.

    python -m afkeep.block.picture GDS --layers LYP --out build/block/tree4.png
"""

import argparse
import os
import sys
import tempfile
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

WIDTH = 1000
BACKGROUND = 0xFFFFFF

# the cells' implants and markers hide the wiring, so only these layers are drawn
SHOWN = ("Activ", "GatPoly", "NWell", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5")


class PictureError(ValueError):
    pass


def draw(gds, layers, out, width=WIDTH):
    for label, path in (("layout", gds), ("layer properties file", layers)):
        if not Path(path).is_file():
            raise PictureError(f"the {label} {path} does not exist")
    view = lay.LayoutView()
    view.set_config("background-color", f"#{BACKGROUND:06x}")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    try:
        view.load_layout(str(gds), True)
    except RuntimeError as error:
        raise PictureError(f"KLayout cannot read {gds}: {error}") from None
    layout = view.cellview(0).layout()
    if layout.top_cell() is None:
        raise PictureError(f"{gds} has no top cell")
    view.load_layer_props(str(layers))
    wanted = {f"{name}.drawing" for name in SHOWN}
    found = set()
    for properties in view.each_layer():
        properties.visible = properties.name in wanted
        if properties.visible:
            found.add(properties.name)
    missing = sorted(wanted - found)
    if missing:
        raise PictureError(f"{layers} has no layer {missing[0]}")
    view.max_hier()
    view.zoom_fit()
    box = layout.top_cell().dbbox()
    height = max(1, round(width * box.height() / box.width()))

    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=out.parent, prefix=".", suffix=".png")
    os.close(handle)
    try:
        view.save_image(temporary, width, height)
        if Path(temporary).stat().st_size == 0:
            raise PictureError(f"KLayout wrote an empty picture of {gds}")
        os.chmod(temporary, 0o644)
        os.replace(temporary, out)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise
    return width, height


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m afkeep.block.picture", description="Draw a routed block as a PNG.")
    parser.add_argument("gds")
    parser.add_argument("--layers", required=True, help="KLayout layer properties (.lyp)")
    parser.add_argument("--out", required=True)
    parser.add_argument("--width", type=int, default=WIDTH, help="pixels")
    arguments = parser.parse_args(argv)
    try:
        draw(arguments.gds, arguments.layers, arguments.out, arguments.width)
    except PictureError as error:
        print(f"afkeep.block.picture: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
