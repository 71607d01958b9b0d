"""Writes the small PNG views of the drawn layout: doc/hiq_core.png,
doc/hiq_caps.png and doc/ota.png, from build/layout/*.gds (make layout), with the kit's
KLayout layer colours.  Runs in a Python with the klayout module
($PYTHON_EXE):

    $PYTHON_EXE layout/png.py [OUT_FOLDER]
"""
import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
CELLS = {"hiq_core": 900, "hiq_caps": 700, "ota": 600}


def write_png(gds, png, longest, layers):
    """The top cell, every level shown, on white, its longer side `longest` pixels."""
    if not gds.is_file():
        raise FileNotFoundError(f"no layout at {gds}: run make layout")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(gds), True)
    if layers.is_file():
        view.load_layer_props(str(layers))
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    scale = longest / max(box.width(), box.height())
    view.save_image(str(png), max(200, round(box.width() * scale)), max(200, round(box.height() * scale)))


def main(argv):
    out = Path(argv[1]) if len(argv) > 1 else ROOT / "doc"
    layers = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    try:
        for cell, size in CELLS.items():
            write_png(ROOT / "build" / "layout" / f"{cell}.gds", out / f"{cell}.png", size, layers)
            print(f"wrote {out / (cell + '.png')}")
    except (FileNotFoundError, RuntimeError) as err:
        print(f"png.py: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
