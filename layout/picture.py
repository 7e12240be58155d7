# Cell picture from GDS

import os
import sys

import klayout.lay as lay

cell = sys.argv[1]
gds = f"build/layout/{cell}.gds"
png = f"doc/img/{cell}.png"
layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# show every level in the kit's colours
print(f"reading {gds}")
view = lay.LayoutView()
view.load_layout(gds, True)
if os.path.exists(layers):
    view.load_layer_props(layers)
view.set_config("grid-visible", "false")
view.max_hier()
view.zoom_fit()

# write a PNG under 100 kB
os.makedirs(os.path.dirname(png), exist_ok=True)
view.save_image(png, 800, 800)
size = os.path.getsize(png)
print(f"wrote {png} ({size} bytes)")
if size > 100_000:
    sys.exit(f"ERROR: {png} is {size} bytes, over 100 kB")
