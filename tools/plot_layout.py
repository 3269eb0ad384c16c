#!/usr/bin/env python3
"""Slice array layout picture"""
import argparse
import os
import sys

# Generates doc/slice_array_layout.png from build/gds/slice_array.gds
LAYER_PROPERTIES = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (31, 0), (44, 0)}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="?", default="build/gds/slice_array.gds")
    parser.add_argument("png", nargs="?", default="doc/slice_array_layout.png")
    parser.add_argument("--width", type=int, default=1200)
    args = parser.parse_args()

    from klayout import lay

    if not os.path.exists(args.gds):
        sys.exit(f"plot_layout: no layout {args.gds}, run make layout first")

    # load the layout with the kit's colours
    print(f"plot_layout: reading {args.gds}", flush=True)
    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    if "PDK_ROOT" not in os.environ:
        sys.exit("plot_layout: PDK_ROOT is not set, so the kit's layer colours cannot be found")
    properties = os.path.join(os.environ["PDK_ROOT"], LAYER_PROPERTIES)
    if not os.path.exists(properties):
        sys.exit(f"plot_layout: no layer properties {properties}")
    view.load_layer_props(properties)
    view.max_hier()

    # hide implants, markers and texts
    for node in view.each_layer():
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
    view.zoom_fit()

    # size the picture to the layout's aspect
    box = view.active_cellview().cell.dbbox()
    height = max(1, round(args.width * box.height() / box.width()))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.save_image(args.png, args.width, height)
    print(f"plot_layout: wrote {args.png} ({os.path.getsize(args.png)} bytes)", flush=True)


if __name__ == "__main__":
    main()
