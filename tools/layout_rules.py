"""Latch-up tie distance and wide-line spaces of a drawn GDS, against the kit's rules."""
import argparse
import math
import sys

import klayout.db as db

# IHP SG13G2 GDS layers
ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

LU_B = 20.0
CIRCLE_POINTS = 64
RESOLUTION = 0.01

# layer, line wider than, parallel run above, smallest space
WIDE_RULES = [
    ("Metal1", 0.3, 1.0, 0.22),
    ("Metal2", 0.39, 1.0, 0.24),
    ("Metal3", 0.39, 1.0, 0.24),
    ("Metal4", 0.39, 1.0, 0.24),
    ("Metal5", 0.39, 1.0, 0.24),
    ("Metal2", 10.0, 10.0, 0.6),
    ("Metal3", 10.0, 10.0, 0.6),
    ("Metal4", 10.0, 10.0, 0.6),
    ("Metal5", 10.0, 10.0, 0.6),
    ("TopMetal2", 5.0, 50.0, 5.0),
]


class LayoutError(Exception):
    pass


def read(path):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise LayoutError(f"{path}: unreadable ({error})") from error
    tops = layout.top_cells()
    if not tops or all(layout.cell(top.cell_index()).bbox().empty() for top in tops):
        raise LayoutError(f"{path}: empty layout")
    return layout


def region(layout, layer):
    index = layout.find_layer(*layer)
    merged = db.Region()
    if index is None:
        return merged
    for top in layout.top_cells():
        merged += db.Region(top.begin_shapes_rec(index))
    return merged.merged()


def disk(radius):
    """Polygon inscribed in a circle: covers no point beyond the radius."""
    points = [
        db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                 round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
        for k in range(CIRCLE_POINTS)
    ]
    return db.Polygon(points)


def tie_distance(layout):
    """Largest distance from N+ area outside an n-well to a substrate tie, in um.

    N+ area: Activ not covered by pSD, outside NWell. Tie: Activ with pSD outside NWell that
    holds a contact. None when there is no N+ area; infinity when there is no tie.
    """
    dbu = layout.dbu
    activ = region(layout, ACTIV)
    psd = region(layout, PSD)
    nwell = region(layout, NWELL)
    cont = region(layout, CONT)
    nplus = activ - psd - nwell
    if nplus.is_empty():
        return None
    ties = ((activ & psd) - nwell).interacting(cont)
    if ties.is_empty():
        return math.inf
    low = 0
    span = nplus.bbox() + ties.bbox()
    # the inscribed disk reaches radius * cos(pi/n) at its flats
    high = math.ceil(math.hypot(span.width(), span.height()) / math.cos(math.pi / CIRCLE_POINTS)) + 1
    step = max(1, round(RESOLUTION / dbu))
    while high - low > step:
        middle = (low + high) // 2
        if (nplus - ties.minkowski_sum(disk(middle))).is_empty():
            high = middle
        else:
            low = middle
    return high * dbu


def wide_space(layout, name, width, run, reach):
    """Smallest space beside a line wider than width over a parallel run above run, in um.

    A wide line is the part of a shape that is wider than width in every direction (sized
    down, then up, by half of it). Spaces are Euclidean between that part's outer edges and
    any edge of the same layer that faces it, with a projection of at least run. None when
    no such space is below reach.
    """
    dbu = layout.dbu
    metal = region(layout, METALS[name])
    if metal.is_empty():
        return None
    half = round(width / 2 / dbu) + 1
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return None
    outer = wide.edges() & metal.edges()
    pairs = metal.space_check(round(reach / dbu), False, db.Region.Euclidian, None,
                              round(run / dbu), None)
    smallest = None
    for pair in pairs.each():
        for edge in (pair.first, pair.second):
            if not (db.Edges([edge]) & outer).is_empty():
                space = pair.distance() * dbu
                if smallest is None or space < smallest:
                    smallest = space
                break
    return smallest


def measure(path):
    layout = read(path)
    rows = []
    distance = tie_distance(layout)
    rows.append(("LU.b", "N+ area to substrate tie, largest (um)", distance, LU_B, "max"))
    for name, width, run, rule in WIDE_RULES:
        space = wide_space(layout, name, width, run, reach=max(10 * rule, 2.0))
        label = f"{name} wider than {width:g} um, run above {run:g} um, smallest space (um)"
        rows.append((name, label, space, rule, "min"))
    return rows


def violated(figure, limit, kind):
    if figure is None:
        return False
    if kind == "max":
        return figure > limit
    return figure < limit


def table(rows):
    lines = ["| rule | figure | value | limit | margin |", "|---|---|---|---|---|"]
    for rule, label, figure, limit, kind in rows:
        if figure is None:
            value, margin = "none", ""
        elif math.isinf(figure):
            value, margin = "no tie", ""
        else:
            value = f"{figure:.3f}"
            margin = f"{(limit - figure) if kind == 'max' else (figure - limit):+.3f}"
        state = " (violated)" if violated(figure, limit, kind) else ""
        lines.append(f"| {rule} | {label} | {value}{state} | {kind} {limit:g} | {margin} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    args = parser.parse_args(argv)
    try:
        rows = measure(args.gds)
    except LayoutError as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        return 2
    print(table(rows))
    failed = [row for row in rows if violated(row[2], row[3], row[4])]
    if failed:
        print(f"layout_rules: {len(failed)} rule(s) violated in {args.gds}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
