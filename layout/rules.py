"""Latch-up tie distance (LU.b) and space beside wide metal, measured on a GDS with the klayout module."""

import argparse
import os
import sys

import klayout.db as db

ACTIV, NSD_BLOCK, PSD, NWELL = (1, 0), (7, 21), (14, 0), (31, 0)
LU_B_UM = 20.0

# layer, name, wider than (um), run above (um), least space (um)
WIDE_RULES = [((8, 0), "metal1", 0.3, 1.0, 0.22)]
WIDE_RULES += [((layer, 0), f"metal{number}", 0.39, 1.0, 0.24)
               for number, layer in ((2, 10), (3, 30), (4, 50), (5, 67))]
WIDE_RULES += [((layer, 0), f"{name}_10um", 10.0, 10.0, 0.6)
               for layer, name in ((8, "metal1"), (10, "metal2"), (30, "metal3"), (50, "metal4"), (67, "metal5"))]
WIDE_RULES += [((134, 0), "topmetal2", 5.0, 50.0, 5.0)]


class RuleError(Exception):
    pass


def load(path):
    if not os.path.isfile(path):
        raise RuleError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"{path}: unreadable: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path}: {len(tops)} top cells, one needed")
    return layout, tops[0]


def region(layout, top, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def tie_distance(layout, top):
    """Largest distance from N+ active outside a well to a substrate tie, in um (0 without N+)."""
    activ, well = region(layout, top, ACTIV), region(layout, top, NWELL)
    nplus = activ - region(layout, top, PSD) - region(layout, top, NSD_BLOCK) - well
    ties = (activ & region(layout, top, PSD)) - well
    if nplus.is_empty():
        return 0.0
    if ties.is_empty():
        return float("inf")

    # Bisection on the sizing that makes the ties cover every N+ area (octagonal corners).
    span = (nplus + ties).bbox()
    low, high = 0, span.width() + span.height()
    step = round(0.01 / layout.dbu)
    while high - low > step:
        middle = (low + high) // 2
        if (nplus - ties.sized(middle)).is_empty():
            high = middle
        else:
            low = middle
    return high * layout.dbu


def wide_space(layout, top, pair, wider, run, search):
    """Least space from the wide part of a shape to another shape over a run above run, in um.

    Returns (space, count of shapes with a wide part); space is None when nothing lies within search.
    Notches inside one shape are not measured.
    """
    metal = region(layout, top, pair)
    half = round(wider / 2 / layout.dbu)
    wide = metal.sized(-half).sized(half) & metal
    least, count = None, 0
    for polygon in metal.each():
        shape = db.Region(polygon)
        part = wide & shape
        if part.is_empty():
            continue
        count += 1
        others = metal - shape
        pairs = part.separation_check(others, round(search / layout.dbu), False, db.Metrics.Euclidian,
                                      None, round(run / layout.dbu) + 1, None)
        for pair_ in pairs.each():
            space = pair_.distance() * layout.dbu
            least = space if least is None else min(least, space)
    return least, count


def measure(path):
    layout, top = load(path)
    figures, broken = [], []

    distance = tie_distance(layout, top)
    figures.append(("lu_b_distance_um", distance))
    figures.append(("lu_b_margin_um", LU_B_UM - distance))
    if distance > LU_B_UM:
        broken.append("LU.b")

    for pair, name, wider, run, rule in WIDE_RULES:
        search = max(10.0, 4 * rule)
        space, count = wide_space(layout, top, pair, wider, run, search)
        figures.append((f"{name}_wide_shapes", count))
        if space is None:
            figures.append((f"{name}_wide_space_um", f"none within {search:g}"))
            continue
        figures.append((f"{name}_wide_space_um", space))
        figures.append((f"{name}_wide_margin_um", space - rule))
        if space < rule:
            broken.append(name)
    return figures, broken


def main(argv=None):
    parser = argparse.ArgumentParser(description="exits 1 when a rule is broken, 2 when the file can't be read")
    parser.add_argument("gds")
    args = parser.parse_args(argv)
    try:
        figures, broken = measure(args.gds)
    except RuleError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for name, value in figures:
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
    if broken:
        print(f"broken: {' '.join(broken)}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
