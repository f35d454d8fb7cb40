"""The drawn core blocks side by side at one scale: core_layout.py PNG GDS [GDS ...]"""

import io
from pathlib import Path

import matplotlib.image

import plotting
from layout import png
from meas import MeasureError, Parser

GAP_UM = 40
PIXELS_PER_UM = 4


def draw(argv):
    parser = Parser(prog="core_layout.py", description="Core layout picture from the blocks' GDS.")
    parser.add_argument("target")
    parser.add_argument("sources", nargs="+")
    parser.add_argument("--width", type=float, default=8, help="figure width in inches")
    args = parser.parse_args(argv)

    blocks = []
    for source in args.sources:
        if not Path(source).is_file():
            raise MeasureError(f"{source}: no such file (make layout writes it)")
        data, box = png.png_data(source, PIXELS_PER_UM)
        blocks.append((Path(source).name.removesuffix(".gds"), matplotlib.image.imread(io.BytesIO(data)), box))

    fig, axes = plotting.figure(size=(args.width, 2.5))
    left = 0
    for name, image, box in blocks:
        width, height = box.width(), box.height()
        axes.imshow(image, extent=(left, left + width, 0, height), interpolation="antialiased")

        # areas of the drawn box, without the picture's 2 um margin
        drawn = (width - 4) * (height - 4)
        axes.text(left + width / 2, -8, f"{name}\n{width - 4:.0f} x {height - 4:.0f} um, {drawn:,.0f} um2",
                  ha="center", va="top", fontsize=7)
        left += width + GAP_UM

    tallest = max(box.height() for _, _, box in blocks)
    axes.plot([0, 100], [tallest, tallest], color="black", linewidth=2)
    axes.text(50, tallest + 4, "100 um", ha="center", va="bottom", fontsize=7)
    axes.set_xlim(-GAP_UM / 2, left - GAP_UM / 2)
    axes.set_ylim(-45, tallest + 20)
    axes.set_aspect("equal")
    axes.axis("off")
    fig.suptitle("Crovane core blocks as drawn, at one scale\nGDS from make layout, kit layer colours", fontsize=9)
    plotting.save(fig, args.target, colours=96)


def main(argv=None):
    return plotting.main("core_layout.py", draw, argv)


if __name__ == "__main__":
    raise SystemExit(main())
