# Core picture
# Generates doc/pa_output.png from the drawn GDS (make layout-pictures).

import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
properties = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

# Load the layout with the kit's layer colours
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()

# Keep the picture small enough to commit
view.save_image(png, 1400, 520)
print(f"picture: wrote {png} ({os.path.getsize(png) // 1024} kB)")
