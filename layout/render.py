#!/usr/bin/env python3
# Power stage layout picture

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "power_stage.gds"
PICTURE = ROOT / "doc" / "power_stage_layout.png"
LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"


def main():
    if not GDS.is_file():
        print(f"no {GDS.relative_to(ROOT)}: run make gds first")
        return 1

    # Draw every level flat with the kit's colours
    view = lay.LayoutView()
    view.load_layout(str(GDS), True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "false")

    # Hide the text and marker layers, which only clutter a picture this small
    for layer in view.each_layer():
        if layer.source_layer in (25, 63) or layer.source_datatype == 25:
            layer.visible = False
    view.save_image(str(PICTURE), 700, 1000)
    print(f"== wrote {PICTURE.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
