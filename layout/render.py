"""Core layout picture"""

import os
import sys
from pathlib import Path

import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/gds/core.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/core_layout.png"
width = 600

# load the layout with the kit's layer colours when they are there
view = lay.LayoutView()
view.load_layout(gds)
properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
if properties.exists():
    view.load_layer_props(str(properties))
view.max_hier()
view.zoom_fit()

# size the picture to the layout's aspect
box = view.active_cellview().layout().top_cell().dbbox()
height = max(1, round(width * box.height() / box.width()))
Path(png).parent.mkdir(parents=True, exist_ok=True)
view.save_image(png, width, height)
print(f"render: {gds} -> {png} ({width} x {height} px)")
