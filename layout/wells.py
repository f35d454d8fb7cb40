"""Fails a block whose separate n-wells are closer than NW.b1's 1.8 um: wells.py GDS [GDS ...]"""

import sys

import klayout.db as db

NWELL = (31, 0)
SPACING_UM = 1.8


def close_wells(path):
    """Pairs of separate n-well regions of the top cell closer than SPACING_UM, as (box, box, distance)."""
    layout = db.Layout()
    layout.read(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{len(tops)} top cells")
    wells = db.Region(tops[0].begin_shapes_rec(layout.layer(*NWELL)))
    wells.merge()
    spacing = round(SPACING_UM / layout.dbu)

    # isolated_check sees only gaps between different polygons, never a notch inside one
    polygons = list(wells.each())
    pairs = []
    for pair in wells.isolated_check(spacing).each():
        owners = []
        for edge in (pair.first, pair.second):
            owner = next(polygon for polygon in polygons if polygon.touches(edge))
            owners.append(owner.bbox().to_dtype(layout.dbu))
        pairs.append((*owners, pair.bbox().to_dtype(layout.dbu), pair.distance() * layout.dbu))
    return tops[0].name, pairs


def main(paths):
    if not paths:
        print("usage: wells.py GDS [GDS ...]", file=sys.stderr)
        return 2
    failed = False
    for path in paths:
        try:
            name, pairs = close_wells(path)
        except Exception as problem:
            print(f"{path}: cannot read ({problem})")
            failed = True
            continue
        for first, second, gap, distance in pairs:
            print(f"{name}: n-wells {distance:.3f} um apart at {gap}, wells {first} and {second}")
        if pairs:
            failed = True
        else:
            print(f"{name}: n-wells at least {SPACING_UM} um apart")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
