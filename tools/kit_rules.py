#!/usr/bin/env python3
import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

# LAYERS (GDS layer, datatype), drawing purpose only
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)

# N+ area: Activ not under pSD or nSD:block, and outside NWell.
# Substrate tie: Activ under pSD, outside NWell, holding at least one Cont.
# Well: NWell. PWell:block is not read, so N+ under it is still checked.
LU_B_RULE = "LU.b"
LU_B_LIMIT_UM = 20.0

# WIDE-METAL SPACING
# rule, layer name, layer, line wider than (um), run longer than (um), space (um)
WIDE_SPACE_RULES = [
    ("M1.e", "Metal1", (8, 0), 0.30, 1.0, 0.22),
    ("M1.f", "Metal1", (8, 0), 10.0, 10.0, 0.60),
    ("M2.e", "Metal2", (10, 0), 0.39, 1.0, 0.24),
    ("M2.f", "Metal2", (10, 0), 10.0, 10.0, 0.60),
    ("M3.e", "Metal3", (30, 0), 0.39, 1.0, 0.24),
    ("M3.f", "Metal3", (30, 0), 10.0, 10.0, 0.60),
    ("M4.e", "Metal4", (50, 0), 0.39, 1.0, 0.24),
    ("M4.f", "Metal4", (50, 0), 10.0, 10.0, 0.60),
    ("M5.e", "Metal5", (67, 0), 0.39, 1.0, 0.24),
    ("M5.f", "Metal5", (67, 0), 10.0, 10.0, 0.60),
    ("TM2.bR", "TopMetal2", (134, 0), 5.0, 50.0, 5.0),
]

GDS_HEADER = b"\x00\x06\x00\x02"   # first record of every GDSII stream
BISECTION_STEPS = 40
DOUBLING_STEPS = 20


class LayoutError(Exception):
    pass


# READING
def load(path):
    path = Path(path)
    if not path.is_file():
        raise LayoutError("no such file")
    if path.stat().st_size == 0:
        raise LayoutError("empty file")
    with path.open("rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise LayoutError("not a GDSII stream")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"unreadable GDS ({str(error).splitlines()[0]})") from None

    tops = list(layout.each_top_cell())
    if not tops:
        raise LayoutError("no top cell")
    if len(tops) > 1:
        names = ", ".join(layout.cell(index).name for index in tops)
        raise LayoutError(f"more than one top cell ({names})")
    top = layout.cell(tops[0])
    if top.bbox().empty():
        raise LayoutError(f"top cell {top.name} holds no shapes")
    return layout, top


def flat(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


# LU.B
def disc(radius):
    """Polygon inscribed in a circle of the given radius (database units), within half a unit of it."""
    sides = 8
    if radius > 1:
        sides = max(sides, math.ceil(math.pi / math.acos(1.0 - 0.5 / radius)))
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / sides)),
                       round(radius * math.sin(2 * math.pi * k / sides)))
              for k in range(sides)]
    return db.Polygon(points)


def uncovered(area, ties, radius):
    # Grow each tie edge into a stadium rather than taking the Minkowski sum of whole ties,
    # which takes seconds for a guard ring with its hole. N+ never lies inside a tie.
    window = db.Region(area.bbox().enlarged(radius + 1, radius + 1))
    circle = disc(radius)
    edges = (ties & window).edges()
    return area - db.Region([circle.minkowski_sum(edge, False) for edge in edges.each()])


def farthest(area, ties, low=0):
    """Smallest radius (database units) at which the ties cover the area, and the last point left uncovered.

    Returns (None, point) when there is no tie at all.
    """
    if ties.is_empty():
        return None, area.bbox().center()

    high = max(2 * low, 1000)
    for _ in range(DOUBLING_STEPS):
        if uncovered(area, ties, high).is_empty():
            break
        low, high = high, 2 * high
    else:
        return None, area.bbox().center()

    rest = uncovered(area, ties, low) if low > 0 else area
    for _ in range(BISECTION_STEPS):
        if high - low <= 1:
            break
        middle = (low + high) // 2
        left = uncovered(area, ties, middle)
        if left.is_empty():
            high = middle
        else:
            low, rest = middle, left
    # Several pieces can be left at the last radius, so place the figure on one of them.
    pieces = list(rest.each())
    point = pieces[0].bbox().center() if pieces else area.bbox().center()
    return high, point


def lu_b(layout, top):
    dbu = layout.dbu
    activ = flat(layout, top, ACTIV)
    psd = flat(layout, top, PSD)
    nwell = flat(layout, top, NWELL)

    nplus = activ - psd - flat(layout, top, NSD_BLOCK) - nwell
    ties = ((activ & psd) - nwell).interacting(flat(layout, top, CONT))

    limit = round(LU_B_LIMIT_UM / dbu)
    violations = []
    if ties.is_empty():
        pieces = nplus
    else:
        pieces = uncovered(nplus, ties, limit).merged()
    for polygon in pieces.each():
        distance, point = farthest(db.Region(polygon), ties, limit)
        violations.append({
            "rule": LU_B_RULE, "layer": "N+ Activ",
            "x": point.x * dbu, "y": point.y * dbu,
            "value": None if distance is None else distance * dbu,
        })

    worst = None
    if not nplus.is_empty():
        distance, _ = farthest(nplus, ties)
        worst = math.inf if distance is None else distance * dbu
    summary = {"nplus_areas": nplus.count(), "substrate_ties": ties.count()}
    return violations, summary, worst


# WIDE-METAL SPACING
def wide_space(layout, top):
    dbu = layout.dbu
    violations = []
    for rule, name, layer, width_um, run_um, space_um in WIDE_SPACE_RULES:
        metal = flat(layout, top, layer)
        if metal.is_empty():
            continue
        half = round(width_um / dbu) // 2
        run = round(run_um / dbu)
        space = round(space_um / dbu)

        # Lines strictly wider than the limit survive the opening.
        wide_edges = metal.sized(-half).sized(half).edges()
        if wide_edges.is_empty():
            continue

        # Space and notch pairs of the merged metal, kept where a wide line runs along the gap.
        pairs = metal.space_check(space, False, db.Region.Projection, None, run + 1, None)
        seen = set()
        for pair in pairs.each():
            wide_run = 0
            for edge in (pair.first, pair.second):
                for part in (db.Edges([edge]) & wide_edges).each():
                    wide_run = max(wide_run, part.length())
            key = tuple(sorted((str(pair.first), str(pair.second))))
            if wide_run <= run or key in seen:
                continue
            seen.add(key)
            centre = pair.bbox().center()
            violations.append({
                "rule": rule, "layer": name,
                "x": centre.x * dbu, "y": centre.y * dbu,
                "value": pair.distance() * dbu, "run": wide_run * dbu, "limit": space_um,
            })
    return violations


# REPORT
def describe(violation):
    place = f"at ({violation['x']:.3f}, {violation['y']:.3f}) um"
    if violation["rule"] == LU_B_RULE:
        if violation["value"] is None:
            figure = "no substrate tie in the layout"
        else:
            figure = (f"{violation['value']:.3f} um from the nearest substrate tie, "
                      f"more than {LU_B_LIMIT_UM:.3f} um")
    else:
        figure = (f"space {violation['value']:.3f} um over a run of {violation['run']:.3f} um, "
                  f"less than {violation['limit']:.3f} um")
    return f"{violation['rule']} {violation['layer']} {place}: {figure}"


def check(path):
    layout, top = load(path)
    latchup, summary, worst = lu_b(layout, top)
    spacing = wide_space(layout, top)
    for violation in latchup + spacing:
        print(describe(violation))

    counts = [f"lu_b_violations = {len(latchup)}",
              f"wide_space_violations = {len(spacing)}",
              f"nplus_areas = {summary['nplus_areas']}",
              f"substrate_ties = {summary['substrate_ties']}"]
    if worst is not None:
        counts.append(f"lu_b_farthest_um = {worst:.3f}")
    print(f"{path}: {', '.join(counts)}")
    return len(latchup) + len(spacing)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Measure LU.b and the wide-metal spacing rules of IHP SG13G2 on GDS files.")
    parser.add_argument("gds", nargs="*", help="GDS files; the top cell of each is flattened")
    arguments = parser.parse_args(argv)
    if not arguments.gds:
        print("kit_rules: no GDS file given", file=sys.stderr)
        return 2

    status = 0
    for path in arguments.gds:
        try:
            if check(path):
                status = max(status, 1)
        except LayoutError as error:
            print(f"kit_rules: {path}: {error}", file=sys.stderr)
            print(f"{path}: error")
            status = 2
    return status


if __name__ == "__main__":
    sys.exit(main())
