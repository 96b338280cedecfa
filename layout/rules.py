"""Own measure of LU.b and the wide-metal spacing of IHP SG13G2 on a GDS.

Usage: $PYTHON_EXE layout/rules.py LAYOUT.gds [TOPCELL]; exit 0 pass, 1 violation, 2 cannot run.
"""
import math
import os
import sys

import klayout.db as db

ACTIV, PSD, NWELL, CONT = (1, 0), (14, 0), (31, 0), (6, 0)
LU_B_UM = 20.0

# rule, layer, wider than, run above, space (um)
SPACING = [
    ("M1.e", (8, 0), 0.3, 1.0, 0.22),
    ("M1.f", (8, 0), 10.0, 10.0, 0.6),
    ("M2.e", (10, 0), 0.39, 1.0, 0.24),
    ("M2.f", (10, 0), 10.0, 10.0, 0.6),
    ("M3.e", (30, 0), 0.39, 1.0, 0.24),
    ("M3.f", (30, 0), 10.0, 10.0, 0.6),
    ("M4.e", (50, 0), 0.39, 1.0, 0.24),
    ("M4.f", (50, 0), 10.0, 10.0, 0.6),
    ("M5.e", (67, 0), 0.39, 1.0, 0.24),
    ("M5.f", (67, 0), 10.0, 10.0, 0.6),
    ("TM2.bR", (134, 0), 5.0, 50.0, 5.0),
]


def fail_to_run(message):
    print(f"rules: cannot run: {message}")
    print("rules: FAIL")
    sys.exit(2)


def load(path, top_name):
    if not os.path.isfile(path):
        fail_to_run(f"no file {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        fail_to_run(f"{path} is not a readable layout ({error})")
    if top_name:
        top = layout.cell(top_name)
        if top is None:
            fail_to_run(f"no cell {top_name} in {path}")
    else:
        tops = list(layout.top_cells())
        if len(tops) != 1:
            fail_to_run(f"{path} has {len(tops)} top cells, name one")
        top = tops[0]
    if top.bbox().empty():
        fail_to_run(f"cell {top.name} is empty")
    return layout, top


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def point_distance(point, polygons):
    """Least distance from a point to a set of polygons (zero inside)."""
    best = math.inf
    for polygon in polygons:
        if polygon.inside(point):
            return 0.0
        for edge in polygon.each_edge():
            best = min(best, edge.euclidian_distance(point))
    return best


# N+ is Activ without pSD outside NWell, a tie is Activ with pSD and a contact outside NWell
def check_lu_b(layout, top):
    dbu = layout.dbu
    nwell = region(layout, top, NWELL)
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    nplus = (activ - psd) - nwell
    ties = ((activ & psd) - nwell).interacting(region(layout, top, CONT))

    # The disc is a 64-gon inscribed in the 20 um circle, so the check is
    # conservative by at most 25 nm.
    radius = LU_B_UM / dbu
    disc = db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / 64)),
                                round(radius * math.sin(2 * math.pi * k / 64)))
                       for k in range(64)])
    covered = db.Region()
    for polygon in ties.each():
        covered.insert(polygon.minkowski_sum(disc, False))
    uncovered = nplus - covered.merged()

    # distance figure: vertices and a 0.5 um grid over every N+ area
    tie_polygons = list(ties.each())
    worst = 0.0
    step = round(0.5 / dbu)
    for polygon in nplus.each():
        points = list(polygon.each_point_hull())
        box = polygon.bbox()
        for x in range(box.left, box.right + 1, step):
            for y in range(box.bottom, box.top + 1, step):
                point = db.Point(x, y)
                if polygon.inside(point):
                    points.append(point)
        for point in points:
            distance = point_distance(point, tie_polygons) if tie_polygons else math.inf
            worst = max(worst, distance * dbu)

    count = uncovered.count()
    print(f"LU.b nplus_areas = {nplus.count()}")
    print(f"LU.b ties = {ties.count()}")
    print(f"LU.b violations = {count}")
    print(f"LU.b max_distance_um = {worst:.3f}")
    for polygon in uncovered.each():
        box = polygon.bbox()
        print(f"LU.b violation at {box.left * dbu:.3f} {box.bottom * dbu:.3f} "
              f"{box.right * dbu:.3f} {box.top * dbu:.3f}")
    return count == 0


def projected_run(edge, onto):
    """Length of the projection of edge onto the line of edge 'onto', clipped to it."""
    dx, dy = onto.dx(), onto.dy()
    length = math.hypot(dx, dy)
    if length == 0:
        return 0.0

    def along(point):
        return ((point.x - onto.p1.x) * dx + (point.y - onto.p1.y) * dy) / length

    a, b = sorted((along(edge.p1), along(edge.p2)))
    return max(0.0, min(b, length) - max(a, 0.0))


# space beside lines wider than width, over a parallel run above run
def check_spacing(layout, top, rule, layer, width, run, space):
    dbu = layout.dbu
    metal = region(layout, top, layer)
    half = round(width / 2 / dbu)
    wide = metal.sized(-half).sized(half) & metal
    wide_edges = wide.edges()

    pairs = metal.space_check(round(space / dbu), False, db.Metrics.Projection)
    count = 0
    worst = math.inf
    where = []
    for pair in pairs.each():
        first, second = pair.first, pair.second
        longest = 0.0
        for near, far in ((first, second), (second, first)):
            for part in (db.Edges([near]) & wide_edges).each():
                longest = max(longest, projected_run(part, far))
        if longest * dbu > run:
            count += 1
            distance = pair.distance() * dbu
            if distance < worst:
                worst = distance
            box = pair.bbox()
            where.append(f"{rule} violation {distance:.3f} at {box.left * dbu:.3f} "
                         f"{box.bottom * dbu:.3f} {box.right * dbu:.3f} {box.top * dbu:.3f}")
    print(f"{rule} wide_lines = {wide.count()}")
    print(f"{rule} violations = {count}")
    if count:
        print(f"{rule} worst_space_um = {worst:.3f}")
    for line in where:
        print(line)
    return count == 0


def main():
    if len(sys.argv) not in (2, 3):
        fail_to_run("usage: rules.py LAYOUT.gds [TOPCELL]")
    layout, top = load(sys.argv[1], sys.argv[2] if len(sys.argv) == 3 else "")
    print(f"rules: {sys.argv[1]}, cell {top.name}")
    failed = 0 if check_lu_b(layout, top) else 1
    for rule in SPACING:
        failed += 0 if check_spacing(layout, top, *rule) else 1
    passed = failed == 0
    print(f"rules_failed = {failed}")
    print("rules: PASS" if passed else "rules: FAIL")
    sys.exit(0 if passed else 1)


if __name__ == "__main__":
    main()
