# ----------------------------------------------------------------------------
# plot_layout.py : generates the core layout PNG (doc/core_layout.png)
# ----------------------------------------------------------------------------
import os
import sys

import klayout.lay as lay

source, target = sys.argv[1], sys.argv[2]
layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                      "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = lay.LayoutView()
view.load_layout(source, True)
view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()
view.save_image(target, 900, 800)
print(f"plot_layout: wrote {target}")
