# ------------------------------------------------------------------------------
# render.py    layout picture of a GDS with the kit's layer colours
# ------------------------------------------------------------------------------
# $PYTHON_EXE layout/render.py build/layout/sam_ca.gds doc/sam_ca_layout.png
# $PYTHON_EXE layout/render.py --width 760 --no-upper build/flow/.../6_final.gds doc/sam_ctrl_layout.png

import argparse
import os

import klayout.lay as lay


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

# The routed logic's met4 and met5 supply straps would hide its cells and signal
# routing, so its picture stops at met3.
UPPER = {(71, 20), (89, 44)}


def render(gds, png, width=1400, shown=SHOWN):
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
        node.visible = info is not None and (info.layer, info.datatype) in shown
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()

    box = layout.top_cell().dbbox()
    height = int(width * box.height() / box.width())
    view.save_image(png, width, height)


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--width", type=int, default=1400)
    parser.add_argument("--no-upper", action="store_true", help="leave out met4 and the MIM plate")
    parser.add_argument("gds")
    parser.add_argument("png")
    args = parser.parse_args()
    render(args.gds, args.png, args.width, SHOWN - UPPER if args.no_upper else SHOWN)
