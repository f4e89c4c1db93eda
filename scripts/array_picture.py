"""Picture of the drawn array for the documents; run by klayout -zz with -rd gds=... -rd png=..."""

import os
from pathlib import Path

import pya

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech"
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (36, 0), (31, 0)}

gds = globals().get("gds") or str(ROOT / "build" / "layout" / "array.gds")
png = globals().get("png") or str(ROOT / "doc" / "array_layout.png")

view = pya.LayoutView()
view.load_layout(gds, False)
view.load_layer_props(str(KIT / "sg13g2.lyp"))
view.max_hier()

# drawing layers of the devices and the routing only, so the picture stays readable and small
layers = view.begin_layers()
while not layers.at_end():
    node = layers.current()
    node.visible = (node.source_layer, node.source_datatype) in SHOWN
    layers.next()
view.set_config("background-color", "#ffffff")
view.zoom_fit()
view.save_image(png, 1100, 720)
