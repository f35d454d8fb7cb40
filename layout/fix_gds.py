"""Adds the resistor layers that Magic does not write: EXTBlock over rppd and rhigh, nSD over rhigh."""

import sys

import klayout.db as db

POLY = (5, 0)
POLYRES = (128, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)


def fix(source, target):
    layout = db.Layout()
    layout.read(source)
    poly, body, nsd, extblock = (layout.layer(*pair) for pair in (POLY, POLYRES, NSD, EXTBLOCK))

    def step(microns):
        return round(microns / layout.dbu)

    for cell in layout.each_cell():
        bodies = db.Region(cell.shapes(body))
        if bodies.is_empty():
            continue

        # the heads abut the body, so touch them through a slightly grown body
        heads = db.Region(cell.shapes(poly)).interacting(bodies.sized(step(0.005)))
        cover = (bodies + heads).merged().sized(step(0.18)).sized(step(0.155)).sized(-step(0.155))
        cell.shapes(extblock).insert(cover)
        if cell.name.startswith("rhigh"):
            cell.shapes(nsd).insert(cover)
    layout.write(target)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: fix_gds.py IN OUT")
    fix(sys.argv[1], sys.argv[2])
