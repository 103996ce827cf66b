"""LU.b and the wide-metal spaces of IHP SG13G2, measured from a GDS apart from the kit's deck.

Exit 1 on a violation, 2 when the file, the cell or a layer is missing.
"""

import math
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "ransc_power.gds"

LAYERS = {"Activ": (1, 0), "pSD": (14, 0), "Cont": (6, 0), "NWell": (31, 0),
          "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
          "Metal5": (67, 0), "TopMetal2": (134, 0)}
LU_B = 20.0                      # um from any N+ outside a well to a substrate tie
SAMPLE = 0.05                    # um between the points taken inside an N+ area

# layer, wider than (um), run above (um), space at least (um)
WIDE = [("Metal1", 0.3, 0.0, 0.22)]
WIDE += [(f"Metal{n}", 0.39, 1.0, 0.24) for n in range(2, 6)]
WIDE += [(f"Metal{n}", 10.0, 10.0, 0.6) for n in range(2, 6)]
WIDE += [("TopMetal2", 5.0, 50.0, 5.0)]
REACH = 10.0                     # a space is looked for up to this many times its rule


class RuleError(Exception):
    """The measurement cannot be made (file, cell or layer missing)."""


def load(gds, cell=None):
    """The flattened regions of every layer that the rules read, by name."""
    if not Path(gds).is_file():
        raise RuleError(f"no GDS at {gds}")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as problem:
        raise RuleError(f"{gds} is not a layout KLayout reads: {problem}") from None
    top = layout.cell(cell) if cell else layout.top_cell()
    if top is None:
        raise RuleError(f"{gds} has no cell {cell or '(top)'}")
    regions = {}
    for name, (number, datatype) in LAYERS.items():
        index = layout.find_layer(number, datatype)
        region = db.Region(top.begin_shapes_rec(index)) if index is not None else db.Region()
        if region.is_empty():
            raise RuleError(f"{gds}: layer {name} ({number}/{datatype}) is missing")
        regions[name] = region.merged()
    return layout.dbu, regions


def _distance(point, polygon):
    if polygon.inside(point):
        return 0.0
    best = math.inf
    for edge in polygon.each_edge():
        best = min(best, edge.distance_abs(point) if _beside(edge, point) else
                   min(point.distance(edge.p1), point.distance(edge.p2)))
    return best


def _beside(edge, point):
    """True when the foot of the perpendicular from point falls on the edge."""
    dx, dy = edge.dx(), edge.dy()
    t = ((point.x - edge.p1.x) * dx + (point.y - edge.p1.y) * dy) / float(dx * dx + dy * dy)
    return 0.0 <= t <= 1.0


def latch_up(dbu, regions):
    """Worst distance (um) from a point of N+ outside NWell to a contacted P+ tie outside NWell."""
    outside = regions["Activ"] - regions["NWell"]
    n_plus = (outside - regions["pSD"]).merged()
    ties = (outside & regions["pSD"]).interacting(regions["Cont"]).merged()
    if n_plus.is_empty():
        return 0.0
    if ties.is_empty():
        return math.inf
    polygons = [p for p in ties.each()]
    step = max(1, int(round(SAMPLE / dbu)))
    worst = 0.0
    for area in n_plus.each():
        points = [db.Point(p.x, p.y) for p in area.each_point_hull()]
        box = area.bbox()
        for x in range(box.left, box.right + 1, step):
            for y in range(box.bottom, box.top + 1, step):
                point = db.Point(x, y)
                if area.inside(point):
                    points.append(point)
        for point in points:
            worst = max(worst, min(_distance(point, polygon) for polygon in polygons))
    return worst * dbu


def wide_space(dbu, region, width, run, limit):
    """Narrowest space (um) beside a part wider than width over a run above run; None if none within reach."""
    half = int(round(width / 2 / dbu)) + 1
    wide = region.sized(-half).sized(half) & region
    if wide.is_empty():
        return None
    reach = int(round(REACH * limit / dbu))
    run_dbu = int(round(run / dbu)) + 1 if run > 0 else None
    best = None
    for polygon in region.each():
        own = db.Region(polygon)
        part = wide & own
        if part.is_empty():
            continue
        edges = own.edges() & part
        others = (region - own).edges()
        pairs = edges.separation_check(others, reach, False, db.Metrics.Projection, None, run_dbu, None)
        for pair in pairs.each():
            gap = pair.distance() * dbu
            best = gap if best is None else min(best, gap)
    return best


def measure(gds, cell=None):
    """Printed lines and the violations, from one GDS."""
    dbu, regions = load(gds, cell)
    lines, violations = [], []
    worst = latch_up(dbu, regions)
    lines.append(f"lu_b_worst_um = {worst:.3f}   (N+ outside a well to a substrate tie, at most {LU_B:g})")
    if worst > LU_B:
        violations.append(f"LU.b: an N+ area lies {worst:.3f} um from a substrate tie (at most {LU_B:g})")
    for layer, width, run, limit in WIDE:
        gap = wide_space(dbu, regions[layer], width, run, limit)
        name = f"space_{layer.lower()}_w{width:g}_um"
        shown = f"{gap:.3f}" if gap is not None else f"none within {REACH * limit:g} um"
        lines.append(f"{name} = {shown}   (beside wider than {width:g} um, run above {run:g} um, at least {limit:g})")
        if gap is not None and gap < limit - 1e-9:
            violations.append(f"{layer}: {gap:.3f} um beside a line wider than {width:g} um (at least {limit:g})")
    return lines, violations


def main(argv):
    gds = argv[1] if len(argv) > 1 else GDS
    cell = argv[2] if len(argv) > 2 else None
    try:
        lines, violations = measure(gds, cell)
    except RuleError as problem:
        print(f"rules: {problem}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    for violation in violations:
        print(f"violation: {violation}", file=sys.stderr)
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
