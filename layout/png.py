"""Picture of a drawn block from its GDS, in the kit's layer colours: png.py GDS PNG [WIDTH]"""

import os
import sys

import klayout.lay as lay


def main(source, target, width="700"):
    view = lay.LayoutView()
    view.load_layout(source)
    view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.set_config("text-visible", "false")
    view.set_config("grid-visible", "false")
    view.max_hier()
    box = view.active_cellview().cell.dbbox().enlarged(2, 2)
    view.zoom_box(box)
    width = int(width)
    view.save_image(target, width, round(width * box.height() / box.width()))


if __name__ == "__main__":
    main(*sys.argv[1:4])
