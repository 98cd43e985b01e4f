#!/usr/bin/env python3
"""Writes a PNG picture of a GDS cell in the kit's layer colours."""
import argparse
import os
import sys

import klayout.lay as lay

LAYER_PROPERTIES = "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--pixels", type=int, default=900, help="width of the picture")
    parser.add_argument("--only", help="comma-separated layer names to show (Metal1.drawing,...), the others hidden")
    args = parser.parse_args(argv)
    if not os.path.isfile(args.gds):
        print(f"error: no file {args.gds}")
        return 2
    properties = os.path.expandvars(LAYER_PROPERTIES)
    if not os.path.isfile(properties):
        print(f"error: no layer properties at {properties}")
        return 2

    view = lay.LayoutView()
    view.set_config("text-visible", "false")
    view.set_config("background-color", "#ffffff")
    view.load_layout(args.gds, True)
    view.load_layer_props(properties)
    view.max_hier()
    if args.only:
        shown = set(args.only.split(","))
        layer = view.begin_layers()
        found = set()
        while not layer.at_end():
            node = layer.current()
            node.visible = node.name in shown
            if node.visible:
                found.add(node.name)
            layer.next()
        if shown - found:
            print(f"error: no layer {', '.join(sorted(shown - found))} in {properties}")
            return 2

    # the picture takes the cell's own proportions, with a margin of 3% all round
    extent = view.active_cellview().cell.dbbox().enlarged(0.03 * view.active_cellview().cell.dbbox().width())
    view.zoom_box(extent)
    height = round(args.pixels * extent.height() / extent.width())
    view.save_image(args.png, args.pixels, height)
    return 0


if __name__ == "__main__":
    sys.exit(main())
