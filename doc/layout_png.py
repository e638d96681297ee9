"""Ring layout picture"""

# Writes doc/img/ring_layout.png from build/gds/ring.gds (make layout-png).
# Run it with the Python that has the klayout module ($PYTHON_EXE).

import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
properties = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

# load the cell with the kit's layer colours
print(f"reading {gds}")
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()

# hide implants, so that wells, diffusion, poly and metals stay readable
hidden = {(93, 44), (94, 20), (95, 20)}
for layer in view.each_layer():
    if (layer.source_layer, layer.source_datatype) in hidden:
        layer.visible = False

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.save_image(png, 1400, 720)
print(f"wrote {png}")
