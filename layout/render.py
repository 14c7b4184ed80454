#!/usr/bin/env python3
"""Render a drawn GDS to a small PNG with the kit's layer colours."""

import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
HIDDEN = ("TEXT", "HeatTrans", "Substrate")   # the PCells' device names would cover the picture


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args(argv)

    if not Path(args.gds).is_file():
        print(f"render: {args.gds} does not exist", file=sys.stderr)
        return 1
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(args.gds, True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        if node.name.split(".")[0] in HIDDEN:
            node.visible = False
            view.set_layer_properties(layers, node)
        layers.next()
    view.max_hier()

    cellview = view.active_cellview()
    box = cellview.cell.dbbox().enlarged(1.0, 1.0)
    height = max(1, round(args.width * box.height() / box.width()))
    view.resize(args.width, height)
    view.zoom_box(box)
    Path(args.png).parent.mkdir(parents=True, exist_ok=True)
    view.save_image(args.png, args.width, height)
    print(f"{args.png}: {args.width} x {height} pixels, {Path(args.png).stat().st_size // 1024} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
