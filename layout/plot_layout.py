#-------------------------------------------------------------------------------
# plot_layout.py    PNG of a drawn cell for the documents
#-------------------------------------------------------------------------------
"""Renders build/layout/CELL.gds with the kit's layer colours into doc/."""

import os
import sys

import klayout.lay as lay

SIZES = {
    "angmod_integrator": (1200, 560),
    "angmod_modulator": (1200, 720),
}


def main(argv):
    cells = argv or list(SIZES)
    layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    for cell in cells:
        gds = f"build/layout/{cell}.gds"
        png = f"doc/{cell}_layout.png"
        if not os.path.isfile(gds):
            print(f"ERROR {gds} not found; run make layout first")
            return 1
        width, height = SIZES.get(cell, (1200, 720))
        view = lay.LayoutView()
        view.set_config("background-color", "#ffffff")
        view.set_config("grid-visible", "false")
        view.set_config("text-visible", "false")
        view.load_layout(gds)
        view.load_layer_props(layers)
        view.max_hier()
        view.zoom_fit()
        view.save_image(png, width, height)
        print(f"wrote {png}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
