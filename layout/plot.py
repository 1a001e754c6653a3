import json
import os
import sys

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
# Metals, vias and MIMs of the RF paths for the picture of the quad, with colours that set the
# top metals apart: TopMetal2 collector buses, TopMetal1 LO tree, the ground plane in grey.
RF_LAYERS = {(8, 0): 0xc0c0c0, (10, 0): 0xa0a0a0, (30, 0): 0x2060ff, (50, 0): 0x20a040, (67, 0): 0x9030c0,
             (126, 0): 0xe02020, (134, 0): 0xff9900, (36, 0): 0x404040}


def view_of(gds):
    if not os.path.exists(gds):
        sys.exit("no layout at %s; run make gds first" % gds)
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "false")
    view.set_config("grid-visible", "false")
    view.load_layout(gds)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    return view


def main(gds, png, quad_png=None):
    view = view_of(gds)
    view.zoom_fit()
    view.save_image(png, 1600, 520)
    print("wrote %s" % png)
    if quad_png is None:
        return
    report = os.path.splitext(gds)[0] + "_wiring.json"
    with open(report) as handle:
        x1, y1, x2, y2 = json.load(handle)["quad_box_um"]
    view = view_of(gds)
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        colour = RF_LAYERS.get((node.source_layer, node.source_datatype))
        node.visible = colour is not None
        if colour is not None:
            node.fill_color = node.frame_color = colour
        view.set_layer_properties(layers, node)
        layers.next()
    view.zoom_box(db.DBox(x1, y1, x2, y2))
    view.save_image(quad_png, 1600, int(1600 * (y2 - y1) / (x2 - x1)))
    print("wrote %s" % quad_png)


if __name__ == "__main__":
    main(*sys.argv[1:4])
