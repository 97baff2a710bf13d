"""Render the drawn cells in build/gds to doc/CELL_layout.png with KLayout ($PYTHON_EXE)."""

import os
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"

for name in ("liaison_ref_core", "liaison_ref_amp"):
    view = lay.LayoutView()
    view.load_layout(str(ROOT / f"build/gds/{name}.gds"), 0)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(ROOT / f"doc/{name}_layout.png"), 800, 600)
