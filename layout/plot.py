"""Writes a PNG of the core's layout with the kit's layer colours."""

import argparse
import os
from pathlib import Path

import klayout.lay as lay

parser = argparse.ArgumentParser(description=__doc__)
parser.add_argument("gds", type=Path)
parser.add_argument("png", type=Path)
parser.add_argument("--width", type=int, default=1600)
args = parser.parse_args()

view = lay.LayoutView()
view.load_layout(str(args.gds))
properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
if not properties.is_file():
    raise SystemExit(f"plot: {properties} is missing, so PDK_ROOT is wrong")
view.load_layer_props(str(properties))
view.max_hier()
box = view.cellview(0).layout().top_cell().dbbox().enlarged(2.0, 2.0)
view.zoom_box(box)
height = int(args.width * box.height() / box.width())
args.png.parent.mkdir(parents=True, exist_ok=True)
view.save_image(str(args.png), args.width, height)
