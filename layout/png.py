# ---------------------------------------------------------------------------
# png.py   pictures of the drawn blocks for the datasheet
# ---------------------------------------------------------------------------
"""Writes doc/BLOCK.png from build/gds/BLOCK.gds for each block named on the
command line (default every drawn block). Run with a Python that has
klayout.lay."""

import os
import sys

import klayout.lay as lay

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
WIDTH = 900

# Layers drawn, from the kit's own colours; the rest would only clutter.
SHOWN = {(64, 18), (64, 20), (65, 20), (65, 44), (66, 20), (66, 13), (67, 20), (68, 20),
         (69, 20), (70, 20), (71, 20), (89, 44), (86, 20)}


def picture(block):
    source = os.path.join(ROOT, "build", "gds", f"{block}.gds")
    if not os.path.isfile(source):
        raise SystemExit(f"png.py: {source} is missing, run make gds first")
    view = lay.LayoutView()
    view.load_layout(source)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp"))
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.max_hier()
    box = view.cellview(0).layout().top_cell().dbbox().enlarged(1.0, 1.0)
    height = round(WIDTH * box.height() / box.width())
    target = os.path.join(ROOT, "doc", f"{block}.png")
    view.save_image_with_options(target, WIDTH, height, 0, 0, 0, box, False)
    print(f"{target}: {os.path.getsize(target)} bytes")


if __name__ == "__main__":
    for name in sys.argv[1:] or ["fbdac", "cbuf_core"]:
        picture(name)
