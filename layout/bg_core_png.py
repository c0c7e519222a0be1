"""Draws the bg_core layout to a small PNG with the kit's layer colours.

    $PYTHON_EXE layout/bg_core_png.py build/layout/bg_core.gds doc/plots/bg_core_layout.png
"""
import os
import sys

import klayout.lay as lay

WIDTH = 1000
LIMIT = 300_000


def main(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    cellview = view.cellview(0)
    box = cellview.cell.dbbox().enlarged(2.0, 2.0)
    view.zoom_box(box)
    height = int(WIDTH * box.height() / box.width())
    view.save_image(png, WIDTH, height)
    size = os.path.getsize(png)
    if size > LIMIT:
        sys.exit(f"{png}: {size} bytes, over {LIMIT}")
    print(f"{png}: {WIDTH} x {height} px, {size} bytes")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
