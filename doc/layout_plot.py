# ------------------------------------------------------------------------------
# layout_plot.py : draws doc/layout.png from the GDS of the cell
# ------------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT  = Path(__file__).resolve().parent.parent
GDS   = ROOT / "build" / "gds" / "lazslew.gds"
IMAGE = ROOT / "doc" / "layout.png"
STYLE = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"

# The image is written by this script and by nothing else; run `make layout` first.
if not GDS.exists():
    sys.exit(f"{GDS} is missing; run make layout")

# PCell names and values would cover the devices at this scale
view = lay.LayoutView()
view.set_config("text-visible", "false")
view.load_layout(str(GDS))
view.load_layer_props(str(STYLE))
view.max_hier()
view.zoom_fit()
view.save_image(str(IMAGE), 560, 760)
print(f"wrote {IMAGE.relative_to(ROOT)}")
