"""Generates doc/loopcore.png, a picture of build/gds/loopcore.gds, with KLayout's layer colours."""

import os
import sys
from pathlib import Path

try:
    import klayout.db as kdb
    import klayout.lay as klay
except ImportError:
    sys.exit(f"layout/plot.py: the klayout module is missing in {sys.executable}")

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build/gds/loopcore.gds"
PNG = ROOT / "doc/loopcore.png"
LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
HIDDEN = {(63, 0), (51, 0), (52, 0), (128, 0)}  # text and heat markers clutter the picture

if not GDS.exists():
    sys.exit(f"layout/plot.py: {GDS.relative_to(ROOT)} is missing (make layout)")

view = klay.LayoutView()
view.load_layout(str(GDS), 0)
view.load_layer_props(str(LAYERS))
view.max_hier()
for layer in view.each_layer():
    if (layer.source_layer, layer.source_datatype) in HIDDEN:
        layer.visible = False
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(str(PNG), 1400, 760)
print(f"wrote {PNG.relative_to(ROOT)}")
