"""Two of IHP SG13G2's layout rules, measured on a GDS file (beside signoff's DRC, not instead of it).

    python3 -m ridge.ihp_rules LAYOUT.gds [--top CELL]

LU.b   every part of an N+ Activ area outside NWell lies within 20 um of a substrate tie: a P+ Activ
       area (Activ under pSD) outside NWell that holds a contact. Printed: the largest distance from
       any point of such N+ Activ to the nearest tie (lu_b_worst_um), measured on the area's outline
       every 0.05 um and inside it on a 0.5 um grid.
Wide   the space beside a wide line, over a parallel run: Metal1 0.22 um beside a line wider than
       0.3 um; Metal2-Metal5 0.24 um beside a line wider than 0.39 um; both over a run above 1 um;
       Metal1-Metal5 0.6 um where the width and the run are both above 10 um; TopMetal2 5 um beside
       a line wider than 5 um over a run above 50 um. Printed: for each layer and case, the smallest
       space found beside a wide line within 1 um (5 um on TopMetal2) more than its rule, and
       wide_space_worst_margin_um, the smallest of (space - rule) over all of them.

Exit status: 0 when both rules hold, 1 on a break, 2 when the input can't be read (no file, not a
GDS, no single top cell). Layer numbers are the kit's (libs.tech/klayout/tech/sg13g2.map).
"""
import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

ACTIV, CONT, PSD, NWELL = (1, 0), (6, 0), (14, 0), (31, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal2": (134, 0)}
LU_B_UM = 20.0
# (layer, width above, run above, space at least), um
WIDE_RULES = [("Metal1", 0.3, 1.0, 0.22), ("Metal1", 10.0, 10.0, 0.6)]
WIDE_RULES += [(m, w, r, s) for m in ("Metal2", "Metal3", "Metal4", "Metal5")
               for w, r, s in ((0.39, 1.0, 0.24), (10.0, 10.0, 0.6))]
WIDE_RULES += [("TopMetal2", 5.0, 50.0, 5.0)]
EDGE_STEP_UM, GRID_UM = 0.05, 0.5


class Unreadable(Exception):
    pass


def load(path, top=None):
    """(layout, top cell) of a GDS file, or Unreadable."""
    path = Path(path)
    if not path.is_file():
        raise Unreadable(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise Unreadable(f"{path}: not a readable layout ({str(error).splitlines()[0]})") from error
    if top:
        if not layout.has_cell(top):
            raise Unreadable(f"{path}: no cell {top}")
        return layout, layout.cell(top)
    tops = list(layout.each_top_cell())
    if len(tops) != 1:
        raise Unreadable(f"{path}: {len(tops)} top cells; name one with --top")
    cell = layout.cell(tops[0])
    if cell.bbox().empty():
        raise Unreadable(f"{path}: the top cell {cell.name} is empty")
    return layout, cell


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def _segment_distance(px, py, ax, ay, bx, by):
    dx, dy = bx - ax, by - ay
    length2 = dx * dx + dy * dy
    t = 0.0 if length2 == 0 else max(0.0, min(1.0, ((px - ax) * dx + (py - ay) * dy) / length2))
    return math.hypot(px - ax - t * dx, py - ay - t * dy)


def _distance_to(point, polygons):
    """Euclidean distance (dbu) from a point to the nearest of the polygons; 0 inside one."""
    best = math.inf
    for polygon in polygons:
        if polygon.inside(point):
            return 0.0
        for edge in polygon.each_edge():
            best = min(best, _segment_distance(point.x, point.y, edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y))
    return best


def _samples(polygon, dbu):
    """Points on the polygon's outline (vertices and every EDGE_STEP_UM) and inside it on a grid."""
    step = max(1, round(EDGE_STEP_UM / dbu))
    for edge in polygon.each_edge():
        n = max(1, math.ceil(edge.length() / step))
        for i in range(n):
            yield db.Point(edge.p1.x + (edge.p2.x - edge.p1.x) * i // n, edge.p1.y + (edge.p2.y - edge.p1.y) * i // n)
    grid = round(GRID_UM / dbu)
    box = polygon.bbox()
    for x in range(box.left, box.right + 1, grid):
        for y in range(box.bottom, box.top + 1, grid):
            if polygon.inside(db.Point(x, y)):
                yield db.Point(x, y)


def lu_b(layout, cell):
    """Largest distance (um) from N+ Activ outside NWell to a substrate tie; None when there is no such N+."""
    activ, psd, nwell = (region(layout, cell, layer) for layer in (ACTIV, PSD, NWELL))
    n_plus = (activ - psd) - nwell
    if n_plus.is_empty():
        return None
    ties = ((activ & psd) - nwell).interacting(region(layout, cell, CONT))
    reach = round(2 * LU_B_UM / layout.dbu)
    worst = 0.0
    for polygon in n_plus.each():
        near = list(ties.interacting(db.Region(polygon.bbox().enlarged(reach, reach))).each())
        for point in _samples(polygon, layout.dbu):
            worst = max(worst, _distance_to(point, near) if near else math.inf)
    return worst * layout.dbu


def wide_spaces(layout, cell):
    """[(layer, width, run, rule, smallest space found in um or None)] for each wide-line case."""
    results = []
    dbu = layout.dbu
    for name, width, run, rule in WIDE_RULES:
        metal = region(layout, cell, METALS[name])
        half = round(width / 2 / dbu) + 1                     # opening: parts wider than width
        wide = metal.sized(-half).sized(half) & metal
        found = None
        if not wide.is_empty():
            wide_edges = metal.edges() & wide.edges()
            probe = round((rule + (5.0 if name == "TopMetal2" else 1.0)) / dbu)
            pairs = metal.space_check(probe, False, db.Metrics.Projection, None, round(run / dbu) + 1, None)
            for pair in pairs.each():
                if any(not (db.Edges([edge]) & wide_edges).is_empty() for edge in (pair.first, pair.second)):
                    space = pair.distance() * dbu
                    found = space if found is None else min(found, space)
        results.append((name, width, run, rule, found))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure IHP SG13G2's LU.b and wide-line space rules on a GDS file.")
    parser.add_argument("gds")
    parser.add_argument("--top", help="the top cell (default: the file's only top cell)")
    args = parser.parse_args(argv)
    try:
        layout, cell = load(args.gds, args.top)
    except Unreadable as problem:
        print(f"ihp_rules: {problem}", file=sys.stderr)
        return 2
    broken = []
    worst = lu_b(layout, cell)
    if worst is None:
        print("lu_b_worst_um = none (no N+ Activ outside NWell)")
    else:
        print(f"lu_b_worst_um = {worst:.3f}" if math.isfinite(worst) else "lu_b_worst_um = inf (no substrate tie)")
        if worst > LU_B_UM:
            broken.append(f"LU.b: N+ Activ {worst:.3f} um from the nearest substrate tie (at most {LU_B_UM:g})")
    margins = []
    for name, width, run, rule, found in wide_spaces(layout, cell):
        key = f"space_{name.lower()}_w{width:g}_um".replace(".", "p")
        if found is None:
            print(f"{key} = none (no neighbour within the probe beside a line wider than {width:g} um over a run above {run:g} um)")
            continue
        print(f"{key} = {found:.3f}")
        margins.append(found - rule)
        if found < rule - 1e-9:
            broken.append(f"{name}: {found:.3f} um beside a line wider than {width:g} um over a run above {run:g} um "
                          f"(at least {rule:g})")
    print(f"wide_space_worst_margin_um = {min(margins):.3f}" if margins else "wide_space_worst_margin_um = none")
    for line in broken:
        print(f"break: {line}")
    print("ihp_rules: " + ("BREAK" if broken else "met"))
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
