"""Render a built GDS to a PNG with the kit's layer colours: plot_layout.py GDS PNG [WIDTH]."""

import os
import sys

import klayout.lay as lay


def main():
    gds, png = sys.argv[1], sys.argv[2]
    width = int(sys.argv[3]) if len(sys.argv) > 3 else 640

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    bbox = view.active_cellview().layout().top_cell().dbbox()
    height = int(width * bbox.height() / bbox.width())
    view.resize(width, height)
    layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                          "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view.load_layer_props(layers)
    view.max_hier()
    view.zoom_fit()

    # the outline and the identification layers only clutter the picture
    hidden = {(189, 4), (44, 0)}
    node = view.begin_layers()
    while not node.at_end():
        props = node.current()
        if (props.source_layer, props.source_datatype) in hidden:
            props.visible = False
            view.set_layer_properties(node, props)
        node.next()

    view.save_image(png, width, height)


if __name__ == "__main__":
    main()
