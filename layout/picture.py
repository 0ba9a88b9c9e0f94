# Pictures of the drawn blocks for doc/, from build/gds
#
# Run with KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout:  klayout -zz -r layout/picture.py

import os
import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LAYERS = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")

for name in ("ring", "edge_chain"):
    gds = os.path.join(ROOT, "build", "gds", f"{name}.gds")
    if not os.path.exists(gds):
        raise SystemExit(f"{gds} is missing: draw it first")
    view = pya.LayoutView()
    view.load_layout(gds, False)
    view.load_layer_props(LAYERS)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    width = 800
    height = max(120, int(width * box.height() / box.width()) + 20)
    view.save_image(os.path.join(ROOT, "doc", f"{name}_layout.png"), width, height)
    print(f"doc/{name}_layout.png {width} x {height}")
