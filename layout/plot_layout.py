# ============================================================================
# plot_layout.py : PNG view of the slice layout
# ============================================================================
# Generates doc/lovaq_comparator_layout.png from build/gds/lovaq_comparator.gds
# (make plot). Run as `$PYTHON_EXE layout/plot_layout.py GDS PNG` or
# `klayout -zz -r layout/plot_layout.py -rd gds=GDS -rd png=PNG`.

import os
import sys

import klayout.db as db
import klayout.lay as lay

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)

import kit  # noqa: E402

PIXELS_PER_UM = 16

# Layers shown, bottom first
SHOWN = ["NWell.drawing", "pSD.drawing", "Activ.drawing", "GatPoly.drawing", "Cont.drawing",
         "Metal1.drawing", "Via1.drawing", "Metal2.drawing", "Via2.drawing", "Metal3.drawing", "Via3.drawing",
         "Metal4.drawing"]


def plot(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    properties = os.path.join(kit.kit_root(), "tech", "sg13g2.lyp")
    view.load_layer_props(properties)
    layers = kit.layer_map()
    shown = {layers[name] for name in SHOWN}
    iterator = view.begin_layers()
    while not iterator.at_end():
        node = iterator.current()
        node.visible = (node.source_layer, node.source_datatype) in shown
        iterator.next()
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    width = int(box.width() * PIXELS_PER_UM) + 40
    height = int(box.height() * PIXELS_PER_UM) + 40
    view.save_image(png, width, height)


def arguments():
    if len(sys.argv) >= 3 and sys.argv[-1].endswith(".png"):
        return sys.argv[-2], sys.argv[-1]
    names = globals()
    if names.get("gds") and names.get("png"):
        return names["gds"], names["png"]
    raise SystemExit("usage: plot_layout.py GDS PNG")


if __name__ == "__main__":
    plot(*arguments())
