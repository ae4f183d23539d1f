"""Picture of a drawn cell, from its GDS, in the kit's layer colours.

Usage: python3 -m scripts.plot_layout LAYOUT.gds OUTPUT.png [WIDTH_PIXELS]
"""

import os
import sys
from pathlib import Path

import klayout.lay as lay

LAYERS = Path("sky130A/libs.tech/klayout/tech/sky130A.lyp")

# fill and marker layers that hide the devices in a small picture
HIDDEN = {(81, 4), (81, 23), (235, 4), (236, 0), (64, 16), (64, 59)}


def main(gds, output, width=1200):
    if not Path(gds).is_file():
        sys.exit(f"{gds}: no such layout")
    properties = Path(os.environ["PDK_ROOT"]) / LAYERS
    if not properties.is_file():
        sys.exit(f"{properties}: no layer properties")

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(properties))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")

    layout = view.active_cellview().layout()
    for node in view.each_layer():
        key = (node.source_layer, node.source_datatype)
        if key in HIDDEN:
            node.visible = False
    top = layout.top_cell()
    box = top.dbbox()
    height = max(1, int(width * box.height() / box.width()))
    view.zoom_box(box.enlarged(box.width() * 0.02, box.height() * 0.02))
    view.save_image(str(output), width, height)
    print(f"{top.name}: {box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit(__doc__.strip())
    main(sys.argv[1], sys.argv[2], *(int(value) for value in sys.argv[3:]))
