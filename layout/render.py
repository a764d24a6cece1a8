import os
import sys

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

cells = cell_list.split(",") if "cell_list" in globals() else ["loop_ota", "hp_core"]
folder = globals().get("folder", "doc")
width = int(globals().get("width", "900"))

for name in cells:
    path = os.path.join(ROOT, "build/gds", name + ".gds")
    if not os.path.exists(path):
        sys.exit("missing " + path)
    view = pya.LayoutView()
    view.load_layout(path, True)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    box = view.active_cellview().layout().top_cell().dbbox()
    height = int(width * box.height() / box.width())
    view.zoom_box(box.enlarged(1.0))
    view.save_image(os.path.join(ROOT, folder, name + ".png"), width, height)
    print(name, width, height)
