# generates doc/node1_layout.png from build/layout/node1.gds: $PYTHON_EXE layout/png.py
import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "layout" / "node1.gds"
PNG = ROOT / "doc" / "node1_layout.png"
PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"

# drawn layers only; implants, npc and the boundary would hide the devices
SHOWN = {(64, 20), (64, 18), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)}

if not GDS.exists():
    sys.exit(f"layout/png.py: {GDS} is missing; build it with layout/node1.py first")
if not PROPERTIES.exists():
    sys.exit(f"layout/png.py: no layer properties at {PROPERTIES}")

view = lay.LayoutView()
view.load_layout(str(GDS), True)
view.load_layer_props(str(PROPERTIES))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()

layers = view.begin_layers()
while not layers.at_end():
    node = layers.current()
    node.visible = (node.source_layer, node.source_datatype) in SHOWN
    layers.next()

# about 0.8 million pixels whatever the aspect ratio, which keeps the file small
box = view.cellview(0).layout().top_cell().dbbox()
width = round((0.8e6 * box.width() / box.height()) ** 0.5)
view.zoom_fit()
PNG.parent.mkdir(parents=True, exist_ok=True)
view.save_image(str(PNG), width, round(width * box.height() / box.width()))
print(f"wrote {PNG} ({PNG.stat().st_size // 1024} kB)")
