"""Latch-up tie distance and wide-metal spacing of a layout"""

import math
import sys

import klayout.db as db

# GDS layers
ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
NBULAY = (32, 0)
METALS = {
    "metal1": (8, 0),
    "metal2": (10, 0),
    "metal3": (30, 0),
    "metal4": (50, 0),
    "metal5": (67, 0),
    "topmetal2": (134, 0),
}

# LU.b: N+ active outside a well within this distance of a substrate tie
TIE_DISTANCE_UM = 20.0

# Wide-line spacing: layers, width over which a line is wide, run, least space
WIDE_RULES = [
    ("metal1_wide", ["metal1"], 0.3, 1.0, 0.22),
    ("metal25_wide", ["metal2", "metal3", "metal4", "metal5"], 0.39, 1.0, 0.24),
    ("metal15_wide10", ["metal1", "metal2", "metal3", "metal4", "metal5"], 10.0, 10.0, 0.6),
    ("topmetal2_wide", ["topmetal2"], 5.0, 50.0, 5.0),
]

# The worst case is searched out to this multiple of each rule's space
SEARCH_FACTOR = 4


class LayoutError(Exception):
    pass


def load(path, top_name):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise LayoutError(f"cannot read {path}: {error}")
    if top_name:
        top = layout.cell(top_name)
        if top is None:
            raise LayoutError(f"{path} has no cell {top_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise LayoutError(f"{path} has {len(tops)} top cells, name one")
        top = tops[0]
    return layout, top


def region(layout, top, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def circle(radius, points=128):
    """Polygon that holds a circle of the radius, for Euclidean sizing"""
    # Scale the vertices out so that the flats lie on the circle, and turn the
    # polygon half a step so that flats face the axes and the diagonals
    outer = radius / math.cos(math.pi / points)
    vertices = [
        db.Point(round(outer * math.cos(2 * math.pi * (k + 0.5) / points)),
                 round(outer * math.sin(2 * math.pi * (k + 0.5) / points)))
        for k in range(points)
    ]
    return db.Polygon(vertices)


def tie_distance(layout, top):
    """Count and largest distance of N+ active outside a well from a substrate tie"""
    dbu = layout.dbu
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    wells = region(layout, top, NWELL) + region(layout, top, NBULAY)
    nplus = (activ - psd) - wells
    ties = (activ & psd) - wells
    if nplus.is_empty():
        return 0, 0.0

    if ties.is_empty():
        return nplus.count(), None

    def beyond(distance):
        return nplus - ties.minkowski_sum(circle(distance))

    limit = round(TIE_DISTANCE_UM / dbu)
    count = beyond(limit).count()

    # Bracket the largest distance, then bisect it to the grid
    low, high = 0, limit
    for _ in range(12):
        if beyond(high).is_empty():
            break
        low, high = high, 2 * high
    else:
        raise LayoutError("N+ active lies too far from every substrate tie to measure")
    while high - low > 1:
        middle = (low + high) // 2
        if beyond(middle).is_empty():
            high = middle
        else:
            low = middle
    return count, high * dbu


def wide_space(layout, top, layers, width, run, space):
    """Count of spaces under the rule beside a wide line, and the least space found"""
    dbu = layout.dbu
    half = round(width / 2 / dbu)
    projection = round(run / dbu) + 1
    search = round(SEARCH_FACTOR * space / dbu)
    count = 0
    least = None
    for name in layers:
        metal = region(layout, top, METALS[name])
        if metal.is_empty():
            continue

        # Keep the parts of each line wider than the width, and their outer edges
        wide = metal.sized(-half).sized(half) & metal
        if wide.is_empty():
            continue
        edges = wide.edges() & metal.edges()

        pairs = edges.separation_check(metal.edges(), search, False, db.Metrics.Euclidian,
                                       None, projection, None)
        for pair in pairs.each():
            distance = pair.distance() * dbu
            if distance <= 0:
                continue
            if least is None or distance < least:
                least = distance
            if distance < space - 1e-9:
                count += 1
    return count, least


def main(arguments):
    if len(arguments) not in (1, 2):
        print("usage: rules.py LAYOUT.gds [TOPCELL]", file=sys.stderr)
        return 2
    try:
        layout, top = load(arguments[0], arguments[1] if len(arguments) == 2 else None)
        print(f"rules: {arguments[0]}, cell {top.name}")

        # Latch-up ties
        count, worst = tie_distance(layout, top)
        print(f"lu_b_count = {count}")
        if worst is None:
            print("lu_b_worst_um = none, the layout has no substrate tie")
        else:
            print(f"lu_b_worst_um = {worst:.3f}")

        # Wide-line spacing
        total = count
        for name, layers, width, run, space in WIDE_RULES:
            count, least = wide_space(layout, top, layers, width, run, space)
            total += count
            print(f"{name}_count = {count}")
            if least is None:
                print(f"{name}_least_um = none within {SEARCH_FACTOR * space:g}")
            else:
                print(f"{name}_least_um = {least:.3f}")
    except LayoutError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2
    print(f"rules: {total} violations")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
