# ============================================================================
# gm1_png.py  writes the picture of gm1's layout, layout/gm1.png
# ============================================================================
import os
import sys

import klayout.lay as lay

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
gds = sys.argv[1] if len(sys.argv) > 1 else os.path.join(root, "build/layout/gm1.gds")
png = sys.argv[2] if len(sys.argv) > 2 else os.path.join(root, "layout/gm1.png")

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(png, 1500, 520)
print(f"wrote {png}")
