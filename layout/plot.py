"""Generates doc/amaf_gm_layout.png, a small picture of the drawn transconductor."""
import os
import sys

import klayout.lay as lay

PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
WIDTH = 900
HEIGHT = 900

# Drawn layers only, so that the picture shows devices and wiring
SHOWN = {(1, 0), (5, 0), (6, 0), (8, 0), (10, 0), (19, 0), (29, 0), (30, 0), (31, 0), (36, 0), (128, 0)}


def main(source, target):
    if not os.path.isfile(PROPERTIES):
        print(f"plot: no layer properties at {PROPERTIES}", file=sys.stderr)
        return 1
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(source, True)
    view.load_layer_props(PROPERTIES)
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.max_hier()
    view.zoom_fit()
    view.save_image(target, WIDTH, HEIGHT)
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:3]))
