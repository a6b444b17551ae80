#!/usr/bin/env python3
# ==============================================================================
# read_path_png.py : picture of the four read-path leaves side by side
# ==============================================================================
"""Places the read-path GDS files in a row and draws them with KLayout."""

import argparse
import pathlib
import sys

import klayout.db as db
import klayout.lay as lay

CELLS = ["precharge", "sense_amp", "sense_xor", "up_shifter"]
GAP_UM = 4.0
NAME_LAYER = (235, 4)
NAME_SIZE_UM = 0.8


def combine(gds_dir, combined_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("read_path")
    names = layout.layer(*NAME_LAYER)
    x = 0
    for name in CELLS:
        source = db.Layout()
        source.read(str(gds_dir / f"{name}.gds"))
        cell = source.cell(name)
        if cell is None:
            sys.exit(f"read_path_png: no cell {name} in {gds_dir / name}.gds")
        box = cell.dbbox()
        target = layout.create_cell(name)
        target.copy_tree(cell)
        offset = db.DVector(x - box.left, -box.bottom)
        top.insert(db.DCellInstArray(target.cell_index(), db.DTrans(offset)))
        label = db.DText(name, db.DTrans(db.DVector(x + box.width() / 2, -1.2)))
        label.halign = db.HAlign.HAlignCenter
        label.size = NAME_SIZE_UM
        top.shapes(names).insert(label)
        x += box.width() + GAP_UM
    layout.write(str(combined_path))


def draw(combined_path, layer_file, image_path, width, height):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-font", "0")
    view.set_config("default-text-size", str(NAME_SIZE_UM))
    view.load_layout(str(combined_path), True)
    view.load_layer_props(str(layer_file))
    names = lay.LayerProperties()
    names.source = f"{NAME_LAYER[0]}/{NAME_LAYER[1]}@1"
    names.fill_color = 0x000000
    names.frame_color = 0x000000
    view.insert_layer(view.end_layers(), names)
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(image_path), width, height)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", type=pathlib.Path, default=pathlib.Path("build/gds"))
    parser.add_argument("--layers", type=pathlib.Path, required=True)
    parser.add_argument("--out", type=pathlib.Path, required=True)
    parser.add_argument("--width", type=int, default=2400)
    parser.add_argument("--height", type=int, default=560)
    args = parser.parse_args()

    combined = args.gds / "read_path_picture.gds"
    combine(args.gds, combined)
    draw(combined, args.layers, args.out, args.width, args.height)


if __name__ == "__main__":
    main()
