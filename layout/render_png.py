"""Render the slicer pair's GDS to a small PNG with KLayout's Python module.

Generator of doc/layout_slicer_pair.png (`make layout-png`, from build/layout/slicer_pair.gds,
the drawn layout that layout/slicer_pair.tcl writes). Usage: render_png.py GDS PNG
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

# layers shown (GDS layer, datatype) -> (fill colour, frame colour, dither pattern)
LAYERS = [
    ((64, 20), 0xC8E6C9, 0x66BB6A, 1),   # nwell
    ((65, 20), 0xA5D6A7, 0x2E7D32, 5),   # diffusion
    ((66, 20), 0xEF9A9A, 0xC62828, 5),   # poly
    ((67, 20), 0xCE93D8, 0x7B1FA2, 9),   # li
    ((68, 20), 0x90CAF9, 0x1565C0, 9),   # metal1
    ((69, 20), 0xFFE082, 0xFF8F00, 13),  # metal2
    ((70, 20), 0xBCAAA4, 0x5D4037, 13),  # metal3
    ((71, 20), 0x80DEEA, 0x00838F, 5),   # metal4 (the clock's T)
]
CAPTION = ("slicer_pair, drawn layout (layout/slicer_pair.tcl, Magic + kit generators); "
           "make layout-png")


def main(gds, png):
    if not os.path.isfile(gds):
        sys.exit(f"no layout {gds}: run make layout first")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    idx = view.load_layout(gds, True)
    layout = view.cellview(idx).layout()
    # the caption as a text on a layer of its own, above the block
    top = layout.top_cell()
    box = top.dbbox()
    cap = layout.layer(db.LayerInfo(250, 0))
    top.shapes(cap).insert(db.DText(CAPTION, db.DTrans(box.left, box.top + 1.0)))
    view.clear_layers()
    for (layer, dtype), fill, frame, dither in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{dtype}@1"
        props.fill_color = fill
        props.frame_color = frame
        props.dither_pattern = dither
        view.insert_layer(view.end_layers(), props)
    text = lay.LayerPropertiesNode()
    text.source = "250/0@1"
    text.frame_color = 0x000000
    view.insert_layer(view.end_layers(), text)
    # port labels drawn by Magic (pin layers 68/5, 69/5, 70/5: label texts)
    for layer in (68, 69, 70):
        lbl = lay.LayerPropertiesNode()
        lbl.source = f"{layer}/5@1"
        lbl.frame_color = 0x000000
        view.insert_layer(view.end_layers(), lbl)
    view.max_hier()
    view.zoom_box(box.enlarged(0.5, 2.0))
    view.save_image(png, 1000, 700)
    print(f"{png} written ({os.path.getsize(png)} bytes)")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: render_png.py GDS PNG")
    main(sys.argv[1], sys.argv[2])
