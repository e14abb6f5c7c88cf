import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
CELLS = ["qsp_comparator", "qsp_dsc"]
PIXELS = 900


def plot(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(PROPERTIES))
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = max(1, round(PIXELS * box.height() / box.width()))
    view.save_image(str(png), PIXELS, height)


def main(names):
    missing = []
    for name in names:
        gds = ROOT / "build" / "gds" / f"{name}.gds"
        if not gds.is_file():
            missing.append(f"{gds} (run: $PYTHON_EXE layout/{name}.py)")
            continue
        png = ROOT / "doc" / "plots" / f"layout_{name}.png"
        plot(gds, png)
        print(f"{png.relative_to(ROOT)}: {png.stat().st_size // 1024} kB")
    if missing:
        print("missing layouts:\n  " + "\n  ".join(missing), file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main(sys.argv[1:] or CELLS)
