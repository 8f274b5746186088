"""Render the core4 layout to a small PNG with KLayout's own layer colours."""
import os
import sys

import klayout.lay as lay


def main(argv):
    if len(argv) != 3:
        print("usage: plot_core4.py LAYOUT.gds OUT.png", file=sys.stderr)
        return 2
    gds, png = argv[1], argv[2]
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                              "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

    view = lay.LayoutView()
    view.load_layout(gds, True)
    if os.path.exists(properties):
        view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()

    # TopMetal1 and the MIM would hide everything under the capacitors, so
    # they are drawn as outlines only
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current().dup()
        if node.source_layer in (126, 36):
            node.dither_pattern = 1
        view.set_layer_properties(layers, node)
        layers.next()

    os.makedirs(os.path.dirname(os.path.abspath(png)), exist_ok=True)
    view.save_image(png, 900, 800)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
