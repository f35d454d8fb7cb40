"""Fails a block whose n-wells of different nets are closer than NW.b1's 1.8 um: wells.py [--any] GDS [GDS ...]"""

import argparse
import sys

import klayout.db as db

SPACING_UM = 1.8
NWELL, ACTIV, GATPOLY, PSD, POLYRES, CONT = (31, 0), (1, 0), (5, 0), (14, 0), (128, 0), (6, 0)

# Metal1 up to TopMetal2, each with the via above it
METALS = [(8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0)]
VIAS = [(19, 0), (29, 0), (49, 0), (66, 0), (125, 0), (133, 0)]


def well_nets(layout, top):
    """The net of every merged n-well polygon, by conduction alone.

    Diffusion is cut by the gates and poly by the resistor marker, so a channel or a
    resistor body never joins two nets. A well without a tie gets a net of its own."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {}
    for name, pair in [("nwell", NWELL), ("activ", ACTIV), ("gatpoly", GATPOLY), ("psd", PSD),
                       ("polyres", POLYRES), ("cont", CONT)]:
        layers[name] = l2n.make_layer(layout.layer(*pair), name)
    metals = [l2n.make_layer(layout.layer(*pair), f"metal{index}") for index, pair in enumerate(METALS)]
    vias = [l2n.make_layer(layout.layer(*pair), f"via{index}") for index, pair in enumerate(VIAS)]

    diffusion = layers["activ"] - layers["gatpoly"]
    tap = (diffusion & layers["nwell"]) - layers["psd"]
    other = diffusion - tap
    poly = layers["gatpoly"] - layers["polyres"]
    for name, region in [("tap", tap), ("other", other), ("poly", poly)]:
        l2n.register(region, name)

    l2n.connect(layers["nwell"])
    l2n.connect(layers["nwell"], tap)
    for region in (tap, other, poly):
        l2n.connect(region)
        l2n.connect(region, layers["cont"])
    l2n.connect(layers["cont"], metals[0])
    for lower, via, upper in zip(metals, vias, metals[1:]):
        l2n.connect(lower)
        l2n.connect(lower, via)
        l2n.connect(via, upper)
    l2n.connect(metals[-1])

    # Labels name the nets in the messages
    for index, (metal, purpose) in enumerate(METALS):
        l2n.connect(metals[index], l2n.make_text_layer(layout.layer(metal, 25), f"text{index}"))
    l2n.extract_netlist()

    wells = db.Region(top.begin_shapes_rec(layout.layer(*NWELL)))
    wells.merge()
    nets = []
    for index, polygon in enumerate(wells.each()):
        inside = polygon.decompose_convex()[0].bbox().center().to_dtype(layout.dbu)
        net = l2n.probe_net(layers["nwell"], inside)
        if net is not None and not l2n.shapes_of_net(net, tap, True).is_empty():
            nets.append((net.cluster_id, net.expanded_name()))
        else:
            nets.append((-1 - index, "an untied well"))
    return wells, nets


def close_wells(path, any_net=False):
    """Pairs of separate n-wells closer than SPACING_UM, as (box, net, box, net, gap box, distance)."""
    layout = db.Layout()
    layout.read(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{len(tops)} top cells")
    top = tops[0]

    # Only the block's own labels name nets, not the generators' terminal labels
    for cell in layout.each_cell():
        if cell.cell_index() != top.cell_index():
            for metal, purpose in METALS:
                cell.shapes(layout.layer(metal, 25)).clear()
    top.flatten(True)
    wells, nets = well_nets(layout, top)
    polygons = list(wells.each())

    # isolated_check sees only gaps between different polygons, never a notch inside one
    pairs = []
    for pair in wells.isolated_check(round(SPACING_UM / layout.dbu)).each():
        owners = [next(index for index, polygon in enumerate(polygons) if polygon.touches(edge))
                  for edge in (pair.first, pair.second)]
        first, second = (nets[index] for index in owners)
        if first[0] == second[0] and not any_net:
            continue
        boxes = [polygons[index].bbox().to_dtype(layout.dbu) for index in owners]
        pairs.append((boxes[0], first[1], boxes[1], second[1], pair.bbox().to_dtype(layout.dbu),
                      pair.distance() * layout.dbu))
    return top.name, pairs


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--any", action="store_true", help="fail close wells of the same net too")
    parser.add_argument("gds", nargs="+")
    arguments = parser.parse_args(argv)

    failed = False
    for path in arguments.gds:
        try:
            name, pairs = close_wells(path, arguments.any)
        except Exception as problem:
            print(f"{path}: cannot read ({problem})")
            failed = True
            continue
        for first, first_net, second, second_net, gap, distance in pairs:
            print(f"{name}: n-wells {distance:.3f} um apart at {gap}, {first} on {first_net} "
                  f"and {second} on {second_net}")
        if pairs:
            failed = True
        else:
            print(f"{name}: n-wells of different nets at least {SPACING_UM} um apart")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
