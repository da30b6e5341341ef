#!/usr/bin/env python3
"""Draws doc/layout.png, which this script generated, from build/layout/mixer_core.gds."""
import os
import sys

import klayout.lay as lay

root = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
gds = sys.argv[1] if len(sys.argv) > 1 else os.path.join(root, "build", "layout", "mixer_core.gds")
png = sys.argv[2] if len(sys.argv) > 2 else os.path.join(root, "doc", "layout.png")
if not os.path.isfile(gds):
    sys.exit(f"plot_layout: {gds} is missing; run make layout first")

view = lay.LayoutView()
view.load_layout(gds, True)
colours = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
if os.path.isfile(colours):
    view.load_layer_props(colours)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(png, 900, 900)
print(f"plot_layout: wrote {png}")
