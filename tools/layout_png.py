"""Picture of the drawn switch core for the documents, from the GDS that make layout writes."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 1200
SHOWN = {"64/18", "64/20", "65/20", "66/20", "67/20", "68/20", "69/20", "70/20", "71/20", "89/44"}


def main(gds="build/layout/bsw_core.gds", png="doc/bsw_core_layout.png"):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    properties = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    view.load_layer_props(properties)
    view.max_hier()

    # drawing layers only, so the picture stays small
    layer = view.begin_layers()
    while not layer.at_end():
        node = layer.current()
        node.visible = f"{node.source_layer}/{node.source_datatype}" in SHOWN
        layer.next()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    box = view.active_cellview().layout().top_cell().dbbox()
    height = round(WIDTH * box.height() / box.width())
    view.save_image_with_options(png, WIDTH, height, 1, 1, 0, db.DBox(), False)
    print(f"wrote {png}, {os.path.getsize(png)} bytes")


if __name__ == "__main__":
    main(*sys.argv[1:])
