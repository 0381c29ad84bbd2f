# ============================================================================
# plot.py  Plot of the core layout for the datasheet
# ============================================================================
# Run by make core-png with the Python that holds the klayout module:
#   $PYTHON_EXE layout/plot.py build/layout/core.gds doc/core_layout.png

import os
import sys

import pya

WIDTH  = 800
HEIGHT = 1300


def main():
    gds, png = sys.argv[1], sys.argv[2]
    view = pya.LayoutView()
    view.load_layout(gds, 0)
    view.load_layer_props(os.environ["PDK_ROOT"] + "/sky130A/libs.tech/klayout/tech/sky130A.lyp")
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(png, WIDTH, HEIGHT)


if __name__ == "__main__":
    main()
