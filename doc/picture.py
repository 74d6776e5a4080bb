# ----------------------------------------------------------------------
# picture.py    PNG of a built layout with the kit's layer colours
# ----------------------------------------------------------------------

import argparse
import sys

import klayout.db as db
import klayout.lay as lay

import zamtile

# layers drawn, bottom to top; the rest are left out so that the routing stays readable
SHOWN = ("nwell", "diff", "tap", "poly", "li", "m1", "m2", "m3", "m4", "mim")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Renders a built GDS to PNG.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--kit", default="sky130")
    parser.add_argument("--width", type=int, default=1600)
    arguments = parser.parse_args(argv)

    kit = zamtile.kit(arguments.kit)
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(arguments.gds, True)
    view.load_layer_props(kit.path(kit.layer_properties))
    layout = view.cellview(index).layout()
    wanted = {kit.layer(name) for name in SHOWN if name in kit.layers}
    wanted |= {kit.layer(name) for name in kit.layers if name.endswith("_label")}
    properties = view.begin_layers()
    while not properties.at_end():
        node = properties.current()
        node.visible = (node.source_layer, node.source_datatype) in wanted
        properties.next()
    view.max_hier()
    view.zoom_fit()
    box = layout.top_cell().dbbox()
    height = int(arguments.width * box.height() / box.width())
    view.save_image(arguments.png, arguments.width, height)
    return 0


if __name__ == "__main__":
    sys.exit(main())
