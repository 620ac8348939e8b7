# ----------------------------------------------------------------------------
# png.py  Pictures of the drawn cells for the documents
# ----------------------------------------------------------------------------
import os
import sys

import klayout.lay as lay

CELLS = ("mixer", "gain_trim", "phase_trim")
WIDTH = 900

# Text and pin layers clutter a small picture, so only drawn shapes are shown
HIDDEN_DATATYPES = (2, 25)
HIDDEN_LAYERS = (63,)


def picture(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view.max_hier()
    for layer in view.each_layer():
        if layer.source_datatype in HIDDEN_DATATYPES or layer.source_layer in HIDDEN_LAYERS:
            layer.visible = False
    box = view.active_cellview().cell.dbbox().enlarged(1.0, 1.0)
    height = round(WIDTH * box.height() / box.width())
    view.save_image_with_options(png, WIDTH, height, 0, 2, 0, box, False)


if __name__ == "__main__":
    source = sys.argv[1] if len(sys.argv) > 1 else "build/gds"
    target = sys.argv[2] if len(sys.argv) > 2 else "doc"
    for name in CELLS:
        picture(os.path.join(source, name + ".gds"), os.path.join(target, f"layout_{name}.png"))
