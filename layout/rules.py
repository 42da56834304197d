#!/usr/bin/env python3
"""Latch-up and wide-metal spacing measures"""

import argparse
import bisect
import sys

import gdstk

ACTIV, PSD, CONT, NWELL, GATPOLY = (1, 0), (14, 0), (6, 0), (31, 0), (5, 0)
TIE_REACH_UM = 20.0

# name, layer, width above which a line is wide, run above which the space applies, space
SPACING_RULES = [
    ("M1.e", (8, 0), 0.3, 1.0, 0.22),
    ("M1.f", (8, 0), 10.0, 10.0, 0.6),
]
for level, layer in ((2, 10), (3, 30), (4, 50), (5, 67)):
    SPACING_RULES.append((f"M{level}.e", (layer, 0), 0.39, 1.0, 0.24))
    SPACING_RULES.append((f"M{level}.f", (layer, 0), 10.0, 10.0, 0.6))
SPACING_RULES.append(("TM2.bR", (134, 0), 5.0, 50.0, 5.0))

EPSILON = 1e-4
SEARCH_UM = 10.0


class LayoutError(Exception):
    pass


def load(path, cell_name):
    # Read the GDS and flatten the top cell into polygons by layer
    try:
        library = gdstk.read_gds(str(path))
    except Exception as error:  # gdstk raises several types on a bad file
        raise LayoutError(f"cannot read {path}: {error}") from error
    tops = library.top_level()
    if cell_name:
        tops = [cell for cell in library.cells if cell.name == cell_name]
    if len(tops) != 1:
        raise LayoutError(f"{path}: expected one top cell, found {[cell.name for cell in tops]}")
    cell = tops[0].copy(tops[0].name).flatten()
    layers = {}
    for polygon in cell.polygons:
        layers.setdefault((polygon.layer, polygon.datatype), []).append(polygon)
    return cell.name, layers


def merged(polygons):
    if not polygons:
        return []
    return gdstk.boolean(polygons, [], "or")


def area(polygons):
    return sum(polygon.area() for polygon in polygons)


def latch_up(layers):
    """Largest distance from any N+ point outside a well to a contacted substrate tie."""
    activ = layers.get(ACTIV, [])
    psd = layers.get(PSD, [])
    nwell = layers.get(NWELL, [])
    n_plus = gdstk.boolean(gdstk.boolean(activ, psd, "not"), nwell, "not") if activ else []
    p_plus = gdstk.boolean(gdstk.boolean(activ, psd, "and"), nwell, "not") if activ and psd else []
    p_plus = gdstk.boolean(p_plus, layers.get(GATPOLY, []), "not") if p_plus else []
    contacts = layers.get(CONT, [])
    ties = [tie for tie in p_plus if any(tie.contain_any(*contact.points) for contact in contacts)]
    print(f"rules: LU.b: {len(n_plus)} N+ areas outside a well, {len(ties)} contacted substrate ties", flush=True)
    if not n_plus:
        return 0.0
    if not ties:
        return float("inf")

    def covered(distance):
        reach = gdstk.offset(ties, distance, join="round", tolerance=0.005)
        return area(gdstk.boolean(n_plus, reach, "not")) < 1e-6

    if not covered(1e3):
        return float("inf")

    # Bisect for the reach that covers every N+ point
    low, high = 0.0, 1e3
    while high - low > 0.01:
        middle = (low + high) / 2
        if covered(middle):
            high = middle
        else:
            low = middle
    return high


def edges(polygons):
    """Manhattan edges of merged polygons, each with its outward side."""
    horizontal, vertical = [], []
    for polygon in polygons:
        points = polygon.points
        clockwise = polygon_area_signed(points) < 0
        for index in range(len(points)):
            (x0, y0), (x1, y1) = points[index], points[(index + 1) % len(points)]
            if abs(y0 - y1) < EPSILON:
                # Counter-clockwise: an edge running +x has the outside below
                outside = -1 if (x1 > x0) != clockwise else 1
                horizontal.append((y0, min(x0, x1), max(x0, x1), outside))
            elif abs(x0 - x1) < EPSILON:
                outside = 1 if (y1 > y0) != clockwise else -1
                vertical.append((x0, min(y0, y1), max(y0, y1), outside))
            else:
                raise LayoutError(f"edge ({x0}, {y0}) to ({x1}, {y1}) is not Manhattan; it cannot be measured")
    return horizontal, vertical


def polygon_area_signed(points):
    total = 0.0
    for index in range(len(points)):
        (x0, y0), (x1, y1) = points[index], points[(index + 1) % len(points)]
        total += x0 * y1 - x1 * y0
    return total / 2


def facing(wide_edges, all_edges, run, space, empty):
    """Smallest gap between a wide edge and a facing edge over a run above `run`, and the violations."""
    all_edges = sorted(all_edges)
    keys = [edge[0] for edge in all_edges]
    smallest, violations = None, []
    for position, start, end, outside in wide_edges:
        if outside > 0:
            first, last = bisect.bisect_right(keys, position + EPSILON), bisect.bisect_right(keys, position + SEARCH_UM)
        else:
            first, last = bisect.bisect_left(keys, position - SEARCH_UM), bisect.bisect_left(keys, position - EPSILON)
        for other, other_start, other_end, other_outside in all_edges[first:last]:
            if other_outside != -outside:
                continue
            overlap = min(end, other_end) - max(start, other_start)
            if overlap <= run + EPSILON:
                continue
            gap = abs(other - position)
            if (smallest is None or gap < smallest[0] or gap < space - EPSILON) and not empty(
                    (position + other) / 2, (max(start, other_start) + min(end, other_end)) / 2):
                continue
            if smallest is None or gap < smallest[0]:
                smallest = (gap, position, start, end)
            if gap < space - EPSILON:
                violations.append((gap, position, max(start, other_start), min(end, other_end)))
    return smallest, violations


def wide_metal(layers, name, layer, width, run, space):
    """Spacing beside lines wider than `width`; returns the violations."""
    metal = merged(layers.get(layer, []))
    if not metal:
        print(f"rules: {name}: no shapes on {layer[0]}/{layer[1]}", flush=True)
        return []
    wide = gdstk.offset(gdstk.offset(metal, -width / 2 - EPSILON, join="miter", use_union=True),
                        width / 2 + EPSILON, join="miter", use_union=True)
    wide = gdstk.boolean(wide, metal, "and")
    if not wide:
        print(f"rules: {name}: no line wider than {width} um", flush=True)
        return []

    # Keep only the wide edges that are real metal edges
    metal_horizontal, metal_vertical = edges(metal)
    wide_horizontal, wide_vertical = edges(wide)
    real_horizontal = [edge for edge in wide_horizontal if on_boundary(edge, metal_horizontal)]
    real_vertical = [edge for edge in wide_vertical if on_boundary(edge, metal_vertical)]

    # A keyhole edge of a ring faces metal, not space, so each gap's middle is tested
    def empty_across(across, along):
        return not gdstk.inside([(along, across)], metal)[0]

    def empty_along(across, along):
        return not gdstk.inside([(across, along)], metal)[0]

    found, violations = None, []
    for wide_edges, all_edges, empty in ((real_horizontal, metal_horizontal, empty_across),
                                         (real_vertical, metal_vertical, empty_along)):
        smallest, bad = facing(wide_edges, all_edges, run, space, empty)
        violations += bad
        if smallest and (found is None or smallest[0] < found[0]):
            found = smallest
    measured = f"{found[0]:.3f} um" if found else f"no facing edge within {SEARCH_UM:g} um"
    print(f"rules: {name}: {len(real_horizontal) + len(real_vertical)} wide edges, smallest space "
          f"{measured} (at least {space} um over a run above {run} um)", flush=True)
    return violations


def on_boundary(edge, boundary):
    position, start, end, outside = edge
    return any(abs(other - position) < EPSILON and other_outside == outside and other_start <= start + EPSILON
               and other_end >= end - EPSILON for other, other_start, other_end, other_outside in boundary)


def main():
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-metal spacing rules on a GDS")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="top cell, when the file has several")
    args = parser.parse_args()

    try:
        name, layers = load(args.gds, args.cell)
        print(f"rules: {args.gds}, cell {name}", flush=True)
        failures = 0

        # Latch-up
        reach = latch_up(layers)
        status = "ok" if reach <= TIE_REACH_UM + EPSILON else "VIOLATION"
        print(f"rules: LU.b: farthest N+ point lies {reach:.2f} um from a substrate tie "
              f"(at most {TIE_REACH_UM:g} um) {status}", flush=True)
        failures += status != "ok"

        # Wide-metal spacing
        for rule in SPACING_RULES:
            violations = wide_metal(layers, *rule)
            for gap, position, start, end in violations[:10]:
                print(f"rules: {rule[0]}: VIOLATION space {gap:.3f} um at {position:.3f}, "
                      f"run {start:.3f} to {end:.3f}", flush=True)
            failures += len(violations)
    except LayoutError as error:
        print(f"rules: {error}", flush=True)
        return 2

    print(f"rules: {'PASS' if failures == 0 else f'FAIL, {failures} violations'}", flush=True)
    return 0 if failures == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
