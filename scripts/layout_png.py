"""Render the quantizer core layout to a PNG."""

import argparse
import os
import sys

import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="?", default="build/layout/qcore.gds")
    parser.add_argument("--out", default="doc/qcore_layout.png")
    parser.add_argument("--width", type=int, default=1100)
    args = parser.parse_args()

    if not os.path.isfile(args.gds):
        sys.exit(f"layout_png: no {args.gds}; run make layout first")
    layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

    # Load the layout with the kit's layer colours
    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.load_layer_props(layers)
    view.max_hier()
    view.zoom_fit()

    # Keep the aspect of the block
    box = view.active_cellview().cell.dbbox()
    height = max(1, round(args.width * box.height() / box.width()))
    print(f"layout_png: {box.width():.1f} x {box.height():.1f} um to {args.out}, {args.width} x {height} px")
    view.save_image(args.out, args.width, height)


if __name__ == "__main__":
    main()
