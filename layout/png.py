# ------------------------------------------------------------------
# png.py  layout picture of a GDS with the kit's layer colours
# ------------------------------------------------------------------
import os
import sys

import klayout.lay as lay

source, target = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 1200
height = int(sys.argv[4]) if len(sys.argv) > 4 else 1200
layers = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(source, True)
view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()
view.save_image(target, width, height)
print(f"png: {target}")
