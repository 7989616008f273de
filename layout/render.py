# ==============================================================================
# render.py    PNG picture of a drawn cell from its GDS
# ==============================================================================

import os
import sys

import klayout.lay as lay

# the PDK's layer colours
PROPERTIES = os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp")

# front-end and marker layers are hidden to keep the metals readable
HIDDEN = {(64, 5), (64, 16), (65, 13), (66, 13), (86, 20), (93, 44), (94, 20), (95, 20), (235, 4)}


def render(gds, png, width=900):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    view.load_layer_props(PROPERTIES)
    for layer in view.each_layer():
        if (layer.source_layer, layer.source_datatype) in HIDDEN:
            layer.visible = False
    view.max_hier()
    box = view.cellview(0).layout().top_cell().dbbox().enlarged(0.5, 0.5)
    height = int(width * box.height() / box.width())
    view.resize(width, height)
    view.zoom_box(box)
    view.save_image(png, width, height)


if __name__ == "__main__":
    render(sys.argv[1], sys.argv[2])
