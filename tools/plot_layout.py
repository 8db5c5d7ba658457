"""Render build/gds/bank.gds to doc/img/bank_layout.png with the kit's layer colours."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def main(gds=ROOT / "build/gds/bank.gds", png=ROOT / "doc/img/bank_layout.png"):
    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.load_layer_props(str(LAYERS))
    view.set_config("text-visible", "false")
    view.set_config("cell-box-visible", "false")
    view.set_config("background-color", "#ffffff")
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), 1400, 170)
    print(f"wrote {png}")


if __name__ == "__main__":
    main(*map(Path, sys.argv[1:]))
