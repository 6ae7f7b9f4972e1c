# Own checks of LU.b and the wide-line spacing rules
import sys

import klayout.db as db
import numpy as np

# GDS layers
ACTIV, PSD, NWELL, CONT = (1, 0), (14, 0), (31, 0), (6, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal2": (134, 0)}

# Limits in um: N+ to substrate tie, then (layer, wider than, run above, least space)
TIE_DISTANCE = 20.0
WIDE_SPACE = [
    ("Metal1", 0.3, 1.0, 0.22),
    *[(name, 0.39, 1.0, 0.24) for name in ("Metal2", "Metal3", "Metal4", "Metal5")],
    *[(name, 10.0, 10.0, 0.6) for name in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")],
    ("TopMetal2", 5.0, 50.0, 5.0),
]
SAMPLE = 0.25


def flat(layout, cell, number):
    index = layout.find_layer(*number)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def tie_distance(layout, cell):
    """Largest distance from a point of N+ outside NWell to the nearest substrate tie, or None without N+."""
    activ, psd, nwell = (flat(layout, cell, number) for number in (ACTIV, PSD, NWELL))
    nplus = (activ - psd) - nwell
    ties = ((activ & psd) - nwell).interacting(flat(layout, cell, CONT))
    if nplus.is_empty():
        return None
    if ties.is_empty():
        return float("inf")
    unit = layout.dbu
    edges = np.array([[e.p1.x, e.p1.y, e.p2.x, e.p2.y] for e in ties.edges().each()], dtype=float) * unit
    step = max(1, int(round(SAMPLE / unit)))
    worst = 0.0
    for polygon in nplus.each():
        # Sample the boundary finely and the inside on a grid
        points = []
        for edge in polygon.each_edge():
            length = edge.length()
            for k in range(max(1, int(length / step)) + 1):
                t = k / max(1, int(length / step))
                points.append((edge.p1.x + t * (edge.p2.x - edge.p1.x), edge.p1.y + t * (edge.p2.y - edge.p1.y)))
        box = polygon.bbox()
        for x in range(box.left, box.right + 1, step):
            for y in range(box.bottom, box.top + 1, step):
                if polygon.inside(db.Point(x, y)):
                    points.append((x, y))
        points = np.array(points, dtype=float) * unit
        worst = max(worst, float(np.max(distance_to_edges(points, edges))))
    return worst


def distance_to_edges(points, edges):
    near = np.full(len(points), np.inf)
    for start in range(0, len(edges), 256):
        chunk = edges[start:start + 256]
        ax, ay, bx, by = (chunk[:, k][None, :] for k in range(4))
        px, py = points[:, 0][:, None], points[:, 1][:, None]
        dx, dy = bx - ax, by - ay
        span = np.where(dx * dx + dy * dy > 0, dx * dx + dy * dy, 1.0)
        t = np.clip(((px - ax) * dx + (py - ay) * dy) / span, 0.0, 1.0)
        gap = np.hypot(px - (ax + t * dx), py - (ay + t * dy))
        near = np.minimum(near, gap.min(axis=1))
    # N+ and ties are disjoint, so the distance to a tie's edges is the distance to the tie
    return near


def wide_space(layout, cell, number, width, run, window):
    """Smallest space between a part wider than width and other metal, over a parallel run above run; None if none within window."""
    metal = flat(layout, cell, number)
    half = int(round(width / 2 / layout.dbu))
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return None
    # Shielding off: the wide part lies inside its own polygon, which would otherwise hide its neighbours
    pairs = wide.separation_check(metal, int(round(window / layout.dbu)), False, db.Metrics.Projection, None,
                                  int(round(run / layout.dbu)) + 1, None, False)
    found = [pair.distance() * layout.dbu for pair in pairs.each()]
    return min(found) if found else None


def check(path):
    layout = db.Layout()
    layout.read(path)
    cells = list(layout.top_cells())
    if len(cells) != 1:
        raise ValueError(f"{path} has {len(cells)} top cells, expected one")
    cell = cells[0]
    failures = 0

    # Measure LU.b
    distance = tie_distance(layout, cell)
    if distance is None:
        print(f"LU.b: no N+ outside NWell in {cell.name}")
    else:
        ok = distance <= TIE_DISTANCE
        failures += not ok
        print(f"lu_b_distance_um = {distance:.3f}  (at most {TIE_DISTANCE})  {'pass' if ok else 'FAIL'}")

    # Measure the space beside wide lines
    for name, width, run, least in WIDE_SPACE:
        window = max(5.0, 4 * least)
        space = wide_space(layout, cell, METALS[name], width, run, window)
        label = f"{name.lower()}_space_w{width:g}_run{run:g}_um"
        if space is None:
            print(f"{label} = none within {window:g}  (at least {least})  pass")
            continue
        ok = space >= least - 1e-6
        failures += not ok
        print(f"{label} = {space:.3f}  (at least {least})  {'pass' if ok else 'FAIL'}")
    return failures


def main(argv):
    if len(argv) != 2:
        print("usage: rules.py LAYOUT.gds")
        return 2
    try:
        failures = check(argv[1])
    except Exception as error:
        print(f"error: cannot check {argv[1]}: {error}")
        return 2
    print(f"rules: {failures} failed" if failures else "rules: all passed")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
