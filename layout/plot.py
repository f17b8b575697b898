"""Mixer core layout picture for the datasheet, kit colours, text and pins hidden; runs in $PYTHON_EXE.

usage: $PYTHON_EXE layout/plot.py [GDS] [PNG]   (defaults build/gds/mixer_core.gds, doc/mixer_core_layout.png)
"""

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
LYP = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"


def main():
    gds = sys.argv[1] if len(sys.argv) > 1 else str(ROOT / "build" / "gds" / "mixer_core.gds")
    png = sys.argv[2] if len(sys.argv) > 2 else str(ROOT / "doc" / "mixer_core_layout.png")
    if not Path(gds).exists():
        sys.exit(f"plot: {gds} is missing (make gds)")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(str(LYP))
    view.max_hier()
    hidden = {63, 51, 40, 52}
    for layer in view.each_layer():
        source = layer.source
        if any(f"/{dt}@" in source or source.endswith(f"/{dt}") for dt in (2, 25)) or \
                any(source.startswith(f"{n}/") for n in hidden):
            layer.visible = False
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = 900
    view.save_image(png, round(height * box.width() / box.height()) + 40, height)
    print(f"plot: {png}")


if __name__ == "__main__":
    main()
