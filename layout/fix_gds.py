"""Adds the layers that Magic leaves out of its GDS (EXTBlock over rppd and rhigh, nSD over rhigh),
and writes a chip view with the listed fill exclusion as well: fix_gds.py SOURCE TARGET [NOFILL CHIP]"""

import sys

import klayout.db as db

PSD, NSD, POLYRES, EXTBLOCK = (14, 0), (7, 0), (128, 0), (111, 0)

# Activ, GatPoly, Metal1 to Metal5, TopMetal1 and TopMetal2, each on its nofill datatype
NOFILL = [(1, 23), (5, 23), (8, 23), (10, 23), (30, 23), (50, 23), (67, 23), (126, 23), (134, 23)]
DEVICE_LAYERS = [(1, 0), (5, 0), POLYRES]


def add_resistor_layers(layout):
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


def add_nofill(layout, path):
    areas = db.Region()
    with open(path) as handle:
        for line in handle:
            if line.strip():
                x0, y0, x1, y1 = map(float, line.split())
                areas.insert(db.DBox(x0, y0, x1, y1).to_itype(layout.dbu))
    top = layout.top_cells()[0]
    areas &= db.Region(top.bbox())

    # Magic reads Activ.nofill and GatPoly.nofill as obstructions on the plane that holds
    # diffusion, poly and the poly resistors, where they would cut the devices, so those two
    # leave holes over every Activ, GatPoly and PolyRes shape. Fill can't go into the holes anyway.
    devices = db.Region()
    for pair in DEVICE_LAYERS:
        devices += db.Region(top.begin_shapes_rec(layout.layer(*pair)))
    front = areas - devices

    for pair in NOFILL:
        top.shapes(layout.layer(*pair)).insert(front if pair in ((1, 23), (5, 23)) else areas)


def main(source, target, nofill=None, chip=None):
    layout = db.Layout()
    layout.read(source)
    add_resistor_layers(layout)
    layout.write(target)

    # Magic's extraction loses half the wiring capacitance where nofill layers lie, so the
    # view that signoff extracts stays without them
    if nofill and chip:
        add_nofill(layout, nofill)
        layout.write(chip)


if __name__ == "__main__":
    main(*sys.argv[1:5])
