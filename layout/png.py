"""Picture of a drawn block from its GDS, in the kit's layer colours: png.py GDS PNG [WIDTH]"""

import os
import sys

import klayout.lay as lay


def view(source):
    """A view of the whole block, its box grown by 2 um."""
    layout_view = lay.LayoutView()
    layout_view.load_layout(source)
    layout_view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    layout_view.set_config("text-visible", "false")
    layout_view.set_config("grid-visible", "false")
    layout_view.max_hier()
    box = layout_view.active_cellview().cell.dbbox().enlarged(2, 2)
    layout_view.zoom_box(box)
    return layout_view, box


def png_data(source, pixels_per_um):
    """The block drawn at a fixed scale, as PNG bytes, and its box in um."""
    layout_view, box = view(source)
    width, height = round(box.width() * pixels_per_um), round(box.height() * pixels_per_um)
    return layout_view.get_pixels_with_options(width, height, 0, 1, 0, box).to_png_data(), box


def main(source, target, width="700"):
    layout_view, box = view(source)
    width = int(width)
    layout_view.save_image(target, width, round(width * box.height() / box.width()))


if __name__ == "__main__":
    main(*sys.argv[1:4])
