"""Picture of the drawn core for the datasheet: $PYTHON_EXE doc/layout_image.py [GDS] [PNG]."""
import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 1600
LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")


def main(argv):
    gds = argv[1] if len(argv) > 1 else "build/layout/core.gds"
    png = argv[2] if len(argv) > 2 else "doc/layout.png"
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "false")
    view.set_config("grid-visible", "false")
    view.load_layout(gds)
    view.load_layer_props(LAYERS)
    view.max_hier()
    box = view.active_cellview().cell.dbbox()
    view.zoom_box(box.enlarged(2.0, 2.0))
    height = int(WIDTH * (box.height() + 4.0) / (box.width() + 4.0))
    view.save_image(png, WIDTH, height)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
