#!/usr/bin/env python3
"""Small PNG plots of the drawn blocks from their built GDS, with the kit's layer colours."""
import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH_PX = 640
HEIGHT_PX = 480


def plot(gds, png, layer_properties, cell=None):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(gds, True)
    layout = view.cellview(index).layout()
    tops = [top.name for top in layout.top_cells()]
    name = cell or (tops[0] if len(tops) == 1 else None)
    if name is None or layout.cell(name) is None:
        raise SystemExit(f"{gds}: no top cell {cell!r} (top cells {', '.join(tops)})")
    view.select_cell(layout.cell(name).cell_index(), index)
    view.load_layer_props(layer_properties)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, WIDTH_PX, HEIGHT_PX)
    box = layout.cell(name).dbbox()
    return box.width(), box.height()


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell")
    parser.add_argument("--layers", default=os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                                         "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    args = parser.parse_args(argv)
    for path in (args.gds, args.layers):
        if not os.path.isfile(path):
            raise SystemExit(f"no such file: {path}")
    width, height = plot(args.gds, args.png, args.layers, args.cell)
    print(f"{args.png}: {width:.2f} x {height:.2f} um")


if __name__ == "__main__":
    main(sys.argv[1:])
