#!/usr/bin/env python3
# ==============================================================================
# plot_layout.py      PNG of a built block's layout
# ==============================================================================

import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
LAYER_PROPERTIES = PDK_ROOT / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"

# Drawing layers shown, as GDS layer/datatype
SHOWN = {
    "64/20", "65/20", "66/20", "66/44", "67/20", "67/44",
    "68/20", "68/44", "69/20", "69/44", "70/20", "71/20",
}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("cell", help="drawn block, for example cirhold_tile")
    parser.add_argument("--out", help="PNG file, by default doc/<block without its prefix>_layout.png")
    parser.add_argument("--width", type=int, default=1400)
    arguments = parser.parse_args()

    gds = ROOT / "build" / "layout" / f"{arguments.cell}.gds"
    out = arguments.out or str(ROOT / "doc" / f"{arguments.cell.removeprefix('cirhold_')}_layout.png")
    if not gds.is_file():
        sys.exit(f"plot_layout: no layout at {gds}; run make layout")
    if not LAYER_PROPERTIES.is_file():
        sys.exit(f"plot_layout: no layer properties at {LAYER_PROPERTIES}")

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()

    # Keep the drawing layers only
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        key = f"{node.source_layer}/{node.source_datatype}"
        node.visible = key in SHOWN
        view.set_layer_properties(layers, node)
        layers.next()

    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    box = view.active_cellview().cell.dbbox()
    height = int(arguments.width * box.height() / box.width())
    view.resize(arguments.width, height)
    view.zoom_box(box.enlarged(0.5, 0.5))
    view.save_image(out, arguments.width, height)
    print(f"plot_layout: wrote {out}")


if __name__ == "__main__":
    main()
