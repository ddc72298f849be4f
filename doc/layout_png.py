"""Draw one cell of a GDS file as a small PNG in the kit's layer colours."""
import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay
from PIL import Image

LONG_SIDE = 800
COLOURS = 64


def layer_properties():
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise RuntimeError("PDK_ROOT is not set")
    path = Path(kit) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if not path.is_file():
        raise RuntimeError(f"no layer properties file {path}")
    return path


def draw(gds, cell_name, target, long_side=LONG_SIDE):
    if not Path(gds).is_file():
        raise RuntimeError(f"{gds}: no such file")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    layout = view.cellview(0).layout()
    cell = layout.cell(cell_name)
    if cell is None:
        raise RuntimeError(f"{gds}: no cell {cell_name}")
    box = cell.dbbox()
    if box.empty():
        raise RuntimeError(f"{gds}: cell {cell_name} is empty")

    view.active_cellview().cell = cell
    view.load_layer_props(str(layer_properties()))
    view.max_hier()
    view.set_config("grid-visible", "false")
    view.zoom_fit()

    scale = long_side / max(box.width(), box.height())
    width = max(1, round(box.width() * scale))
    height = max(1, round(box.height() * scale))
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(target), width, height)

    # a dense cell in full colour runs to 200 kB, so the picture is kept to a palette
    with Image.open(target) as image:
        image.convert("RGB").quantize(COLOURS).save(target, optimize=True)
    return width, height


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 doc/layout_png.py",
        description="Write a PNG of one cell of a GDS file.")
    parser.add_argument("gds")
    parser.add_argument("--cell", required=True)
    parser.add_argument("-o", "--output", required=True)
    options = parser.parse_args(argv)
    try:
        width, height = draw(options.gds, options.cell, options.output)
    except RuntimeError as error:
        print(f"layout_png: {error}", file=sys.stderr)
        return 1
    print(f"{options.output}: {width} x {height} px")
    return 0


if __name__ == "__main__":
    sys.exit(main())
