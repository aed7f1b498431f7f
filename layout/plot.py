"""Datasheet picture of the drawn delay line, from build/layout/vcdl.gds to doc/vcdl_layout.png."""

import os
import struct
import sys

import klayout.db as db
import klayout.lay as lay

GDS = "build/layout/vcdl.gds"
PNG = "doc/vcdl_layout.png"
WIDTH = 1400
GAP = 12

# The row is 14 times longer than it is high, so it is drawn in two halves, split
# after the fourth stage (at the tap 4 stub), one above the other at the same scale.
SPLIT = 62.0

# drawn layers shown; vias, implants and the plates' metal are left out to keep the
# devices readable and the file small
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (31, 0), (36, 0), (50, 0)}
OUTLINED = {(30, 0), (31, 0), (36, 0), (50, 0)}
HOLLOW = 1


def render(view, box, scale, width):
    """Rows of ARGB pixels, padded with white on the right to the given width."""
    drawn = round(box.width() * scale)
    height = round(box.height() * scale)
    raw = view.get_pixels_with_options(drawn, height, 1, 2, 0, box).to_bytes()[8:]
    pad = b"\xff\xff\xff\xff" * (width - drawn)
    rows = [raw[row * drawn * 4:(row + 1) * drawn * 4] + pad for row in range(height)]
    return height, b"".join(rows)


def main():
    if not os.path.exists(GDS):
        sys.exit(f"{GDS} is missing; run make layout first")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(GDS, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    layer = view.begin_layers()
    while not layer.at_end():
        properties = layer.current()
        source = (properties.source_layer, properties.source_datatype)
        properties.visible = source in SHOWN
        if source in OUTLINED:
            properties.dither_pattern = HOLLOW
            properties.width = 1
        view.set_layer_properties(layer, properties)
        layer.next()

    extent = view.active_cellview().cell.dbbox()
    margin = 0.5
    left = db.DBox(extent.left - margin, extent.bottom - margin, SPLIT, extent.top + margin)
    right = db.DBox(SPLIT, extent.bottom - margin, extent.right + margin, extent.top + margin)
    width = WIDTH
    scale = width / max(left.width(), right.width())

    top_height, top = render(view, left, scale, width)
    bottom_height, bottom = render(view, right, scale, width)
    white = b"\xff\xff\xff\xff" * width * GAP
    height = top_height + GAP + bottom_height
    image = lay.PixelBuffer.from_bytes(struct.pack("<II", width, height) + top + white + bottom)
    image.write_png(PNG)
    print(f"{PNG}: {width} x {height} px, {os.path.getsize(PNG) // 1024} kB")


if __name__ == "__main__":
    main()
