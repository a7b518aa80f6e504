"""Two IHP SG13G2 rules measured on a GDS: the latch-up tie distance (LU.b) and the space beside wide
metal lines. Prints figures as `name = value` for a signoff row, and exits non-zero when the GDS is
missing or unreadable or has no top cell.
"""
import argparse
import math
import sys

import klayout.db as db

ACTIV, PSD, NSD_BLOCK, NWELL = (1, 0), (14, 0), (7, 21), (31, 0)

# layer, wider than (um), run above (um), space (um); the last two Metal2..5 classes are the 10 um ones
WIDE_RULES = [
    ("Metal1", (8, 0), 0.30, 1.0, 0.22),
    ("Metal2", (10, 0), 0.39, 1.0, 0.24),
    ("Metal3", (30, 0), 0.39, 1.0, 0.24),
    ("Metal4", (50, 0), 0.39, 1.0, 0.24),
    ("Metal5", (67, 0), 0.39, 1.0, 0.24),
    ("Metal2", (10, 0), 10.0, 10.0, 0.60),
    ("Metal3", (30, 0), 10.0, 10.0, 0.60),
    ("Metal4", (50, 0), 10.0, 10.0, 0.60),
    ("Metal5", (67, 0), 10.0, 10.0, 0.60),
    ("TopMetal2", (134, 0), 5.0, 50.0, 5.00),
]

CIRCLE_POINTS = 128


class LayoutError(Exception):
    pass


def load(path):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as err:
        raise LayoutError(f"cannot read {path}: {err}")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{path}: expected one top cell, found {len(tops)}")
    return layout, tops[0]


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    reg = db.Region(top.begin_shapes_rec(index))
    reg.merge()
    return reg


def disc(radius_dbu):
    """A polygon circumscribing a circle of the radius, so a dilation by it reaches at least that far."""
    r = radius_dbu / math.cos(math.pi / CIRCLE_POINTS)
    points = [db.Point(round(r * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                       round(r * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
              for k in range(CIRCLE_POINTS)]
    return db.Polygon(points)


def tie_distance(layout, top, resolution_um=0.01):
    """Largest distance (um) from any part of N+ active outside an n-well to a p+ substrate tie.

    N+ active is Activ without pSD or the nSD block, a tie is Activ with pSD outside an n-well, as the
    kit's DRC deck derives them. The distance is found by bisection on the radius by which the ties
    must grow to cover every N+ area. Returns 0 when there is no N+ area, and None when there is N+
    but no tie.
    """
    activ = region(layout, top, ACTIV)
    nwell = region(layout, top, NWELL)
    psd = region(layout, top, PSD)
    nactiv = activ - (psd + region(layout, top, NSD_BLOCK))
    nplus = nactiv - nwell
    ties = (activ & psd) - nwell
    if nplus.is_empty():
        return 0.0
    if ties.is_empty():
        return None

    dbu = layout.dbu
    box = nplus.bbox() + ties.bbox()
    low, high = 0, int(math.hypot(box.width(), box.height())) + 1

    def covered(radius):
        if radius == 0:
            return (nplus - ties).is_empty()
        grown = ties.minkowski_sum(disc(radius))
        return (nplus - grown).is_empty()

    step = max(1, int(round(resolution_um / dbu)))
    while high - low > step:
        mid = (low + high) // 2
        if covered(mid):
            high = mid
        else:
            low = mid
    return high * dbu


def wide_spaces(layout, top):
    """For each rule class, the smallest space (um) between a wide part of a line and any other shape
    of its layer over a parallel run above the class's run, or None where no such pair exists."""
    dbu = layout.dbu
    found = []
    for name, layer, width, run, space in WIDE_RULES:
        metal = region(layout, top, layer)
        half = int(round(width / 2 / dbu)) + 1
        wide = metal.sized(-half).sized(half) & metal
        if wide.is_empty():
            found.append((name, width, run, space, None))
            continue
        search = int(round(max(space * 4, 1.0) / dbu))
        pairs = metal.space_check(search, False, db.Metrics.Projection, None,
                                  int(round(run / dbu)) + 1, None)
        wide_edges = wide.edges()
        smallest = None
        for pair in pairs.each():
            touches = [not wide_edges.interacting(db.Edges(e)).is_empty()
                       for e in (pair.first, pair.second)]
            if not any(touches):
                continue
            distance = pair.distance() * dbu
            if smallest is None or distance < smallest:
                smallest = distance
        found.append((name, width, run, space, smallest))
    return found


def check_netlist(path, cell):
    """The measured GDS must be the layout whose extraction is simulated: its top cell is a subcircuit
    of the netlist."""
    try:
        with open(path) as f:
            names = [line.split()[1].lower() for line in f
                     if line.lower().startswith(".subckt") and len(line.split()) > 1]
    except OSError as err:
        raise LayoutError(f"cannot read {path}: {err}")
    if cell.lower() not in names:
        raise LayoutError(f"{path} has no subcircuit {cell}, the GDS's top cell")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("--netlist", help="the simulated netlist, which must hold the GDS's top cell")
    args = parser.parse_args(argv)
    try:
        layout, top = load(args.gds)
        if args.netlist:
            check_netlist(args.netlist, top.name)
    except LayoutError as err:
        print(f"rules: {err}", file=sys.stderr)
        return 2

    lub = tie_distance(layout, top)
    if lub is None:
        print("rules: N+ active outside a well but no substrate tie at all", file=sys.stderr)
        return 3
    print(f"lub_max_um = {lub:.3f}")

    shortfall = 0.0
    for name, width, run, space, smallest in wide_spaces(layout, top):
        seen = "no wide line with a neighbour" if smallest is None else f"{smallest:.3f} um"
        print(f"# {name} wider than {width} um, run above {run} um: smallest space {seen} "
              f"(rule {space} um)")
        if smallest is not None:
            shortfall = max(shortfall, space - smallest)
    print(f"wide_space_short_um = {shortfall:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
