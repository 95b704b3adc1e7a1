#-------------------------------------------------------------------------------
# plot_layout.py    PNG of the drawn integrator for the datasheet
#-------------------------------------------------------------------------------
"""Renders build/layout/angmod_integrator.gds with the kit's layer colours."""

import os
import sys

import klayout.lay as lay

GDS     = "build/layout/angmod_integrator.gds"
PNG     = "doc/angmod_integrator_layout.png"
WIDTH   = 1200
HEIGHT  = 560


def main():
    if not os.path.isfile(GDS):
        print(f"ERROR {GDS} not found; run make layout first")
        return 1
    layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(GDS)
    view.load_layer_props(layers)
    view.max_hier()
    view.zoom_fit()
    view.save_image(PNG, WIDTH, HEIGHT)
    print(f"wrote {PNG}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
