#!/usr/bin/env python3
"""Layout picture for the datasheet."""
import argparse
import os
import sys

import klayout.db as kdb
import klayout.lay as klay


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("--gds", required=True)
    ap.add_argument("--lyp", required=True, help="KLayout layer properties (colours)")
    ap.add_argument("--out", required=True)
    ap.add_argument("--width", type=int, default=900, help="image width, pixels")
    a = ap.parse_args(argv)

    if not os.path.isfile(a.gds) or not os.path.isfile(a.lyp):
        sys.exit(f"plot_layout: missing input: {a.gds if not os.path.isfile(a.gds) else a.lyp}")
    layout = kdb.Layout()
    layout.read(a.gds)
    tops = layout.top_cells()
    if len(tops) != 1:
        sys.exit(f"plot_layout: {a.gds}: {len(tops)} top cells, expected one")
    box = tops[0].dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        sys.exit(f"plot_layout: {a.gds}: the top cell is empty")

    # draw the top cell flattened to every level, in the kit's colours
    view = klay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(a.gds, True)
    view.load_layer_props(a.lyp)
    view.max_hier()
    view.zoom_box(box.enlarged(1.0, 1.0))
    height = int(round(a.width * (box.height() + 2.0) / (box.width() + 2.0)))
    view.save_image(a.out, a.width, height)
    if not os.path.isfile(a.out) or os.path.getsize(a.out) == 0:
        sys.exit(f"plot_layout: {a.out} was not written")
    print(f"{a.out}: {box.width():.1f} x {box.height():.1f} um, {a.width} x {height} px, "
          f"{os.path.getsize(a.out) // 1024} kB")


if __name__ == "__main__":
    main()
