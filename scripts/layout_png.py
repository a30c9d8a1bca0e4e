#!/usr/bin/env python3
"""Writes one PNG of the drawn leaves side by side, from their GDS, in the PDK's layer colours."""
import argparse
import os
import sys
import tempfile

import klayout.db as db
import klayout.lay as lay

GAP_UM = 10.0


def side_by_side(paths):
    layout = db.Layout()
    for path in paths:
        if not os.path.exists(path):
            raise FileNotFoundError(path)
        layout.read(path)
    names = [os.path.splitext(os.path.basename(path))[0] for path in paths]
    top = layout.create_cell("drawn_core_view")
    x = 0.0
    for name in names:
        cell = layout.cell(name)
        if cell is None:
            raise ValueError(f"no top cell {name}")
        box = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        x += box.width() + GAP_UM
    return layout, top


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("png")
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--width", type=int, default=1200)
    args = parser.parse_args(argv)
    layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if not os.path.exists(layers):
        raise FileNotFoundError(layers)
    layout, top = side_by_side(args.gds)
    box = top.dbbox()
    with tempfile.TemporaryDirectory() as folder:
        merged = os.path.join(folder, "view.gds")
        layout.write(merged)
        view = lay.LayoutView()
        view.load_layout(merged, True)
        view.load_layer_props(layers)
        view.max_hier()
        view.set_config("background-color", "#ffffff")
        view.set_config("grid-visible", "false")
        view.set_config("text-visible", "false")
        view.zoom_fit()
        height = max(1, round(args.width * box.height() / box.width()))
        view.save_image(args.png, args.width, height)
    return 0


if __name__ == "__main__":
    sys.exit(main())
