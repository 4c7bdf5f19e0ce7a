"""Writes a small PNG of a GDS with the kit's layer colours."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def main(argv):
    if len(argv) != 2:
        print("error: usage: figure.py GDS PNG", file=sys.stderr)
        return 1
    gds, png = argv
    if not Path(gds).is_file():
        print(f"error: {gds} does not exist", file=sys.stderr)
        return 1
    if not LAYERS.is_file():
        print(f"error: {LAYERS} does not exist", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(str(LAYERS))
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.save_image(png, 560, 640)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
