# Layout picture

import os
import sys

import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")


def main(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.zoom_fit()

    # Hide the marker and text layers, which cover the devices.
    hidden = {(63, 0), (51, 0), (111, 0), (128, 0), (52, 0), (40, 0)}
    for layer in view.each_layer():
        if (layer.source_layer, layer.source_datatype) in hidden:
            layer.visible = False
    view.save_image(png, 900, 900)
    print(f"picture: wrote {png}, {os.path.getsize(png) // 1024} kB")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
