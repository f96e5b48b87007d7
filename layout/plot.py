# ----------------------------------------------------------------------------
# plot.py : picture of the drawn core from its GDS
# ----------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "antrate_core.gds"
PNG = ROOT / "doc" / "core_layout.png"
PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"

# Implants, wells and cut layers hide the devices at this scale.
SHOWN = {(66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44), (65, 20), (64, 20)}
SIZE = 900


def main():
    view = lay.LayoutView()
    view.load_layout(str(GDS), True)
    view.load_layer_props(str(PROPERTIES))
    view.max_hier()
    for layer in view.each_layer():
        info = layer.source_layer, layer.source_datatype
        layer.visible = info in SHOWN
        layer.dither_pattern = 1 if info in {(89, 44), (64, 20)} else layer.dither_pattern
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    PNG.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(PNG), SIZE, SIZE)
    print(f"wrote {PNG.relative_to(ROOT)} ({PNG.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    sys.exit(main())
