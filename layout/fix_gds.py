"""Adds the resistor layers that Magic leaves out of its GDS: EXTBlock over rppd and rhigh, nSD over rhigh."""

import sys

import klayout.db as db

PSD, NSD, POLYRES, EXTBLOCK = (14, 0), (7, 0), (128, 0), (111, 0)


def main(source, target):
    layout = db.Layout()
    layout.read(source)
    psd, nsd, polyres, extblock = (layout.layer(*pair) for pair in (PSD, NSD, POLYRES, EXTBLOCK))
    for cell in layout.each_cell():
        kind = cell.name.split("_")[0]
        if kind not in ("rppd", "rhigh"):
            continue
        # Magic's own pSD over the body and heads is the kit's EXTBlock outline
        block = db.Region(cell.shapes(psd)).interacting(db.Region(cell.shapes(polyres)))
        cell.shapes(extblock).insert(block)
        if kind == "rhigh":
            cell.shapes(nsd).insert(block)
    layout.write(target)


if __name__ == "__main__":
    main(*sys.argv[1:3])
