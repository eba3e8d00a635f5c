"""Own measurement of two SG13G2 rules on the drawn cells: LU.b and the
wide-metal spacing. It stands beside the sign-off DRC and does not replace it."""
import math
import sys

import klayout.db as db

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
          "Metal5": (67, 0)}

LU_B = 20.0     # um from any N+ active outside a well to a substrate tie
GRID = 0.1      # um, sampling step of the N+ area

# (metal, wider than, parallel run above, space) in um
WIDE_METAL = [("Metal1", 0.3, 1.0, 0.22), ("Metal1", 10.0, 10.0, 0.6)] + [
    (name, width, run, space) for name in ("Metal2", "Metal3", "Metal4", "Metal5")
    for width, run, space in ((0.39, 1.0, 0.24), (10.0, 10.0, 0.6))]


def load(path):
    layout = db.Layout()
    layout.read(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError("%s: expected one top cell, found %d" % (path, len(tops)))
    return layout, tops[0]


def region(layout, cell, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def segment_distance(px, py, ax, ay, bx, by):
    dx, dy = bx - ax, by - ay
    length = dx * dx + dy * dy
    t = 0.0 if length == 0 else max(0.0, min(1.0, ((px - ax) * dx + (py - ay) * dy) / length))
    return math.hypot(px - ax - t * dx, py - ay - t * dy)


def farthest_from(targets, area, dbu):
    """Largest distance (um) from a point of area to the nearest target polygon,
    and that point. Points are the area's vertices and a GRID lattice inside it."""
    edges = [(e.p1.x * dbu, e.p1.y * dbu, e.p2.x * dbu, e.p2.y * dbu) for e in targets.edges().each()]
    points = []
    for polygon in area.each():
        points += [(p.x * dbu, p.y * dbu) for p in polygon.each_point_hull()]
    step = int(round(GRID / dbu))
    lattice = db.Region()
    box = area.bbox()
    for x in range(box.left, box.right + 1, step):
        for y in range(box.bottom, box.top + 1, step):
            lattice.insert(db.Box(x, y, x + 1, y + 1))
    points += [(p.bbox().left * dbu, p.bbox().bottom * dbu)
               for p in lattice.inside(area).each()]
    worst, where = 0.0, None
    for px, py in points:
        if targets.interacting(db.Region(db.Box(int(round(px / dbu)), int(round(py / dbu)),
                                                int(round(px / dbu)) + 1,
                                                int(round(py / dbu)) + 1))).count():
            distance = 0.0
        elif edges:
            distance = min(segment_distance(px, py, *edge) for edge in edges)
        else:
            distance = math.inf
        if distance > worst or where is None:
            worst, where = distance, (px, py)
    return worst, where


def latchup(layout, cell):
    """LU.b: N+ active outside a well against the substrate ties (P+ active outside a well)."""
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    nwell = region(layout, cell, NWELL)
    n_plus = (activ - psd) - nwell
    ties = (activ & psd) - nwell
    if n_plus.is_empty():
        return 0.0, 0.0, None
    worst, where = farthest_from(ties, n_plus, layout.dbu)
    return n_plus.area() * layout.dbu ** 2, worst, where


def wide_spacing(layout, cell, spec, width, run, space):
    """Closest neighbour (um) beside the parts of a metal wider than width, over a
    parallel run above run, looked for up to twice the rule; None if there is none."""
    dbu = layout.dbu
    metal = region(layout, cell, spec)
    half = int(round(width / dbu / 2))
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return 0, None, None
    wide_edges = wide.edges()
    pairs = metal.space_check(int(round(2 * space / dbu)), False, db.Metrics.Projection,
                              None, int(round(run / dbu)) + 1)
    closest, where = None, None
    for pair in pairs.each():
        if (db.Edges([pair.first]) & wide_edges).is_empty() and \
                (db.Edges([pair.second]) & wide_edges).is_empty():
            continue
        distance = pair.distance() * dbu
        if closest is None or distance < closest:
            closest = distance
            centre = pair.bbox().center()
            where = (centre.x * dbu, centre.y * dbu)
    return wide.count(), closest, where


def check(path):
    """Print every measurement of one GDS; return the number of violations."""
    layout, cell = load(path)
    failures = 0
    area, worst, where = latchup(layout, cell)
    if where is None:
        print("%s LU.b: no N+ active outside a well" % cell.name)
    else:
        ok = worst <= LU_B
        failures += not ok
        print("%s LU.b: %.1f um2 of N+ outside wells, farthest point %.2f um from a "
              "substrate tie at (%.2f, %.2f), limit %g: %s"
              % (cell.name, area, worst, where[0], where[1], LU_B, "ok" if ok else "VIOLATED"))
    for name, width, run, space in WIDE_METAL:
        count, closest, where = wide_spacing(layout, cell, METALS[name], width, run, space)
        label = "%s %s wider than %g um, run above %g um" % (cell.name, name, width, run)
        if count == 0:
            print("%s: no such line" % label)
        elif closest is None:
            print("%s: %d parts, no neighbour within %g um" % (label, count, 2 * space))
        else:
            ok = closest >= space - 1e-6
            failures += not ok
            print("%s: %d parts, closest neighbour %.3f um at (%.2f, %.2f), limit %g: %s"
                  % (label, count, closest, where[0], where[1], space,
                     "ok" if ok else "VIOLATED"))
    return failures


def main(paths):
    if not paths:
        print("usage: rules.py CELL.gds ...", file=sys.stderr)
        return 2
    failures = sum(check(path) for path in paths)
    print("%d violation%s" % (failures, "" if failures == 1 else "s"))
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
