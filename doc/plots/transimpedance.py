"""Transimpedance at 1 MHz against VCTRL from tia_ac's table: transimpedance.py TIA_ZT.DAT PNG"""

import numpy as np
from matplotlib.ticker import FuncFormatter

import plotting
from meas import Parser, runs, wave


def minor_label(value, _):
    leading = round(value / 10 ** np.floor(np.log10(value)))
    return f"{value:g}" if leading in (2, 3, 5) else ""


def draw(argv):
    parser = Parser(prog="transimpedance.py", description="|Zt| at 1 MHz against VCTRL.")
    parser.add_argument("data")
    parser.add_argument("target")
    parser.add_argument("--column", default="zt_ohm")
    args = parser.parse_args(argv)

    run = runs.describe(args.data)
    vctrl, columns = wave.read_real(args.data, [args.column])
    zt = np.abs(columns[args.column])
    tuning = 20 * np.log10(zt.max() / zt.min())

    fig, axes = plotting.figure()
    axes.semilogy(vctrl, zt / 1e3, marker="o", markersize=3, label=f"tuning {tuning:.1f} dB over the sweep")
    axes.set_xlabel("VCTRL (V)")
    axes.set_ylabel("|Zt| at 1 MHz (kOhm)")
    axes.grid(True, which="minor", alpha=0.15)
    axes.yaxis.set_major_formatter(FuncFormatter(lambda value, _: f"{value:g}"))
    axes.yaxis.set_minor_formatter(FuncFormatter(minor_label))
    axes.legend(loc="upper left")
    plotting.title(fig, "TIA transimpedance at 1 MHz in the loop", [run])
    plotting.save(fig, args.target)


def main(argv=None):
    return plotting.main("transimpedance.py", draw, argv)


if __name__ == "__main__":
    raise SystemExit(main())
