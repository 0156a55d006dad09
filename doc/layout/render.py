import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[2]
PROPERTIES = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
WIDTH = 800


def render(cell):
    gds = ROOT / "build/layout" / f"{cell}.gds"
    if not gds.is_file():
        raise SystemExit(f"{gds} is missing: run make layout first")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(PROPERTIES))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = round(WIDTH * box.height() / box.width())
    target = ROOT / "doc/layout" / f"{cell}.png"
    view.save_image(str(target), WIDTH, height)
    print(f"{target.relative_to(ROOT)}: {target.stat().st_size // 1024} kB")


if __name__ == "__main__":
    if len(sys.argv) < 2:
        raise SystemExit("usage: $PYTHON_EXE doc/layout/render.py CELL ...")
    for name in sys.argv[1:]:
        render(name)
