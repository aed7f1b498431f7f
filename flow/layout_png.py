#!/usr/bin/env python3
"""Picture of the routed logic for the docs: layout_png.py GDS LYP PNG (run with $PYTHON_EXE)."""

import sys

import klayout.lay as lay

gds, layers, png = sys.argv[1:4]
view = lay.LayoutView()
view.load_layout(gds)
view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# 400 pixels keep the PNG under 100 kB
view.save_image(png, 400, 400)
