#----------------------------------------------------------------------
# picture.py  generates doc/rectifier_layout.png from the drawn core
#----------------------------------------------------------------------
# Run from the project root after layout/rectifier.py:
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/picture.py

import os

import pya

SOURCE = "build/gds/fanrect_rectifier.gds"
TARGET = "doc/rectifier_layout.png"
WIDTH  = 900
HEIGHT = 700

# NWell, Activ, GatPoly, Metal1 to Metal5, TopMetal1 and MIM
SHOWN = {(31, 0), (1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (36, 0)}


def main():
    if not os.path.exists(SOURCE):
        raise RuntimeError(f"{SOURCE} is missing, so run layout/rectifier.py first")
    properties = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")

    view = pya.LayoutView()
    view.load_layout(SOURCE, True)
    view.load_layer_props(properties)
    view.max_hier()

    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN

    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(TARGET, WIDTH, HEIGHT)
    print(f"{TARGET} written")


main()
