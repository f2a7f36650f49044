"""PNG of a GDS with the PDK's layer colours, for the documents."""

import os
import sys

import klayout.lay as lay


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: picture.py LAYOUT.gds OUT.png")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(argv[1], 0)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(argv[2], 1400, 620)


if __name__ == "__main__":
    main(sys.argv)
