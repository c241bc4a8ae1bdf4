"""Render the drawn core to a PNG: klayout -zz -r layout/plot_core.py -rd gds=GDS -rd png=PNG"""

import os

import pya

PIXELS = (1200, 540)
LAYERS = {64, 65, 66, 67, 68, 69, 70}  # n-well, diffusion, poly, li, met1, met2, met3
DATATYPES = {20, 44}  # drawing and cuts


def render(gds, png):
    print(f"plot_core: reading {gds}", flush=True)
    view = pya.LayoutView()
    view.load_layout(gds, 0)
    view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()

    # show the drawn layers only, without labels
    for layer in view.each_layer():
        layer.visible = layer.source_layer in LAYERS and layer.source_datatype in DATATYPES
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(png, *PIXELS)
    print(f"plot_core: wrote {png}", flush=True)


render(gds, png)  # noqa: F821, both given with -rd
