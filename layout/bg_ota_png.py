"""Small PNG of a drawn block with the kit's layer colours.

Run with the Python that has the klayout module:
$PYTHON_EXE layout/bg_ota_png.py build/layout/bg_ota.gds doc/plots/bg_ota_layout.png
"""
import os
import sys

import klayout.lay as lay

WIDTH, HEIGHT = 900, 760
# drawing layers shown; implants, well and oxide markers are left out so the metal reads
SHOWN = {(1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (31, 0), (50, 0)}


def main(gds, png):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    it = view.begin_layers()
    while not it.at_end():
        props = it.current()
        props.visible = (props.source_layer, props.source_datatype) in SHOWN
        it.next()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(png, WIDTH, HEIGHT)
    if not os.path.exists(png) or os.path.getsize(png) == 0:
        sys.exit(f"no image written to {png}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: bg_ota_png.py LAYOUT.gds OUT.png")
    main(sys.argv[1], sys.argv[2])
