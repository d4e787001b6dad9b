"""Layout picture for the documents"""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

LONGER_SIDE = 800


def main(argv=None):
    parser = argparse.ArgumentParser(prog="layout/png.py", description="small PNG of a GDS top cell")
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    options = parser.parse_args(argv)
    layers = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    for path in (options.gds, layers):
        if not path.is_file():
            print(f"png: {path} is missing", file=sys.stderr)
            return 1

    # read the layout and find its one top cell
    layout = db.Layout()
    layout.read(str(options.gds))
    tops = layout.top_cells()
    if len(tops) != 1:
        print(f"png: {options.gds} has {len(tops)} top cells, not one", file=sys.stderr)
        return 1
    box = tops[0].dbbox()
    scale = LONGER_SIDE / max(box.width(), box.height())
    width, height = max(1, round(scale * box.width())), max(1, round(scale * box.height()))

    # draw every level with the kit's colors on white
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(options.gds), True)
    view.load_layer_props(str(layers))
    view.max_hier()
    view.zoom_fit()
    options.png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(options.png), width, height)
    print(f"png: {options.png} ({width} x {height} px, {box.width():.1f} x {box.height():.1f} um, "
          f"{options.png.stat().st_size // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
