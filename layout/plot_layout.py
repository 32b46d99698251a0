"""Comparator layout plot"""

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default="build/gds/comparator.gds")
    parser.add_argument("--out", default="doc/plots/comparator_layout.png")
    parser.add_argument("--width", type=int, default=720)
    args = parser.parse_args()

    # Load the GDS with the kit's layer colours
    if not os.path.exists(args.gds):
        sys.exit(f"plot_layout: no GDS at {args.gds}")
    properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()

    # Render at the box's aspect ratio
    box = view.cellview(view.active_cellview_index).layout().top_cell().dbbox()
    height = int(args.width * box.height() / box.width())
    view.save_image(args.out, args.width, height)
    print(f"plot_layout: {args.out} ({box.width():.2f} x {box.height():.2f} um)")


if __name__ == "__main__":
    main()
