"""Layout pictures for the documentation."""

import os
import sys

import klayout.lay as lay

SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (67, 0), (128, 0),
         (8, 25), (10, 25), (30, 25), (50, 25), (67, 25)}
WIDTH = 1200
HEIGHT = 760


def render(cell):
    gds = f"build/gds/{cell}.gds"
    png = f"doc/img/{cell}_layout.png"
    print(f"rendering {gds} to {png}")

    # Open the layout with the PDK's colours
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                       "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))

    # Show diffusion, poly, metals, upper vias and labels only
    layers = view.begin_layers()
    while not layers.at_end():
        props = layers.current()
        props.visible = (props.source_layer, props.source_datatype) in SHOWN
        view.set_layer_properties(layers, props)
        layers.next()

    view.max_hier()
    view.zoom_fit()
    view.save_image(png, WIDTH, HEIGHT)


if __name__ == "__main__":
    for name in sys.argv[1:]:
        render(name)
