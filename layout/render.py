# ------------------------------------------------------------------------------
# render.py    layout picture of a GDS with the kit's layer colours
# ------------------------------------------------------------------------------
# $PYTHON_EXE layout/render.py build/layout/sam_ca.gds doc/sam_ca_layout.png

import os
import sys

import klayout.lay as lay

WIDTH = 1400

# ------------------------------------------------------------------------------
# Layers shown
# ------------------------------------------------------------------------------
# Implants, markers and the tap layers bury the drawing at this scale, so only
# the conducting layers and the MIM top plate are drawn.
SHOWN = {
    (64, 20),   # nwell
    (65, 20),   # diff
    (66, 20),   # poly
    (67, 20),   # li1
    (68, 20),   # met1
    (69, 20),   # met2
    (70, 20),   # met3
    (71, 20),   # met4
    (89, 44),   # capm
}


def render(gds, png):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    props = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout",
                         "tech", "sky130A.lyp")
    view.load_layer_props(props)
    layout = view.cellview(0).layout()

    # ------------------------------------------------------------------
    # Visibility and frame
    # ------------------------------------------------------------------
    for node in view.each_layer():
        info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
        node.visible = info is not None and (info.layer, info.datatype) in SHOWN
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()

    box = layout.top_cell().dbbox()
    height = int(WIDTH * box.height() / box.width())
    view.save_image(png, WIDTH, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: render.py LAYOUT.gds PICTURE.png")
    render(sys.argv[1], sys.argv[2])
