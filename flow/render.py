# ------------------------------------------------------------------------------
# render.py    picture of the routed calibration logic
# ------------------------------------------------------------------------------
# $PYTHON_EXE flow/render.py build/flow/.../6_final.gds doc/sam_ctrl_layout.png

import os
import sys

import klayout.lay as lay

WIDTH = 760

# ------------------------------------------------------------------------------
# Layers shown
# ------------------------------------------------------------------------------
# The met4 and met5 supply straps would hide the cells and the signal routing,
# so the picture stops at met3.
SHOWN = {
    (64, 20),   # nwell
    (65, 20),   # diff
    (66, 20),   # poly
    (67, 20),   # li1
    (68, 20),   # met1
    (69, 20),   # met2
    (70, 20),   # met3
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
