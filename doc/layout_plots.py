"""Plots of the drawn cells from the GDS that make layout writes."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LAYERS = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
CELLS = {"core": "doc/core_layout.png", "lo_drv": "doc/lo_drv_layout.png"}

# layers that hide the wiring when drawn solid
HIDDEN = {(64, 16), (64, 5), (122, 16), (81, 4), (93, 44), (94, 20), (95, 20), (81, 23), (235, 4), (236, 0)}


def plot(gds, png, width=900):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LAYERS)
    view.max_hier()
    layout = view.cellview(0).layout()
    node = view.begin_layers()
    while not node.at_end():
        props = node.current()
        info = layout.get_info(props.layer_index()) if props.layer_index() >= 0 else None
        if info is not None and (info.layer, info.datatype) in HIDDEN:
            props.visible = False
            view.set_layer_properties(node, props)
        node.next()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    box = view.cellview(0).cell.dbbox().enlarged(1.0, 1.0)
    height = int(width * box.height() / box.width())
    view.save_image_with_options(png, width, height, 1, 1, 0, box, False)


def main(names):
    for name in names or CELLS:
        gds = os.path.join(ROOT, "build/layout", name + ".gds")
        plot(gds, os.path.join(ROOT, CELLS.get(name, "doc/%s_layout.png" % name)))


if __name__ == "__main__":
    main(sys.argv[1:])
