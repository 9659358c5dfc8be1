"""python3 layout/rules.py LAYOUT.gds: measure LU.b and the wide-metal spacing rules on a drawn layout.

Prints each rule's worst figure and exits with 1 on a violation, 2 on a layout that can't be read.
"""

import math
import sys

import klayout.db as db

# Layer numbers from the kit's layer table (drawing purpose)
ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
CONT = (6, 0)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

LATCHUP_UM = 20.0

# (layer, wider than, run above, least space), all in um
WIDE_RULES = [("Metal1", 0.3, 1.0, 0.22)]
WIDE_RULES += [(name, 0.39, 1.0, 0.24) for name in ("Metal2", "Metal3", "Metal4", "Metal5")]
WIDE_RULES += [(name, 10.0, 10.0, 0.6) for name in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")]
WIDE_RULES += [("TopMetal2", 5.0, 50.0, 5.0)]

# Spacings are searched out to this multiple of each limit, so that a passing layout still shows
# its least figure
SEARCH_FACTOR = 4.0

# The disc for distances is a 64-gon whose vertices lie on the radius, so a measured distance is
# at most 0.12 % long (24 nm at the 20 um limit).
DISC_POINTS = 64
BISECTION_STEPS = 30


class LayoutError(Exception):
    pass


def read(path):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise LayoutError(f"{path}: can't be read ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{path}: {len(tops)} top cells, expected one")
    if tops[0].bbox().empty():
        raise LayoutError(f"{path}: the top cell is empty")
    return layout, tops[0]


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def disc(radius_dbu):
    points = [
        db.Point(round(radius_dbu * math.cos(2 * math.pi * k / DISC_POINTS)),
                 round(radius_dbu * math.sin(2 * math.pi * k / DISC_POINTS)))
        for k in range(DISC_POINTS)
    ]
    return db.Polygon(points)


def covered(area, ties, radius_dbu):
    reach = ties.minkowski_sum(disc(radius_dbu)).merged()
    return (area - reach).is_empty()


def latchup(layout, top):
    """Largest distance from any point of an N+ area outside a well to the nearest substrate tie."""
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    nwell = region(layout, top, NWELL)
    cont = region(layout, top, CONT)
    nplus = activ - psd - nwell
    ties = ((activ & psd) - nwell).interacting(cont)
    if nplus.is_empty():
        return None
    if ties.is_empty():
        return math.inf

    # bisection on the radius, from nothing to the diagonal of both areas together
    span = nplus.bbox() + ties.bbox()
    low = 0
    high = math.ceil(math.hypot(span.width(), span.height())) + 1
    for _ in range(BISECTION_STEPS):
        if high - low <= 1:
            break
        middle = (low + high) // 2
        if covered(nplus, ties, middle):
            high = middle
        else:
            low = middle
    return high * layout.dbu


def inward_point(edge):
    # KLayout orients polygon hulls clockwise, so the metal lies to the right of each edge
    dx = edge.p2.x - edge.p1.x
    dy = edge.p2.y - edge.p1.y
    length = math.hypot(dx, dy)
    middle_x = (edge.p1.x + edge.p2.x) / 2
    middle_y = (edge.p1.y + edge.p2.y) / 2
    return db.Point(round(middle_x + dy / length), round(middle_y - dx / length))


def touches_wide(edge, wide):
    point = inward_point(edge)
    probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
    return not probe.interacting(wide).is_empty()


def wide_spacing(layout, top, layer, wider, run, limit):
    """Least space beside metal wider than `wider`, over a parallel run above `run`, in um."""
    metal = region(layout, top, METALS[layer])
    dbu = layout.dbu
    # what survives shrinking by half the threshold is strictly wider than it
    half = round(wider / dbu / 2)
    wide = (metal.sized(-half).sized(half) & metal).merged()
    if wide.is_empty():
        return None
    search = round(limit * SEARCH_FACTOR / dbu)
    pairs = metal.space_check(search, metrics=db.Metrics.Projection, min_projection=round(run / dbu) + 1)
    least = None
    for pair in pairs.each():
        if not (touches_wide(pair.first, wide) or touches_wide(pair.second, wide)):
            continue
        distance = pair.distance() * dbu
        if least is None or distance < least:
            least = distance
    return least


def check(path):
    layout, top = read(path)
    violations = 0

    worst = latchup(layout, top)
    if worst is None:
        print(f"LU.b: no N+ area outside a well (limit {LATCHUP_UM:g} um)")
    elif math.isinf(worst):
        print(f"LU.b: N+ area outside a well with no substrate tie at all (limit {LATCHUP_UM:g} um)")
        violations += 1
    else:
        verdict = "ok" if worst <= LATCHUP_UM else "VIOLATION"
        print(f"LU.b: farthest N+ point {worst:.3f} um from a substrate tie (limit {LATCHUP_UM:g} um) {verdict}")
        violations += worst > LATCHUP_UM

    for layer, wider, run, limit in WIDE_RULES:
        least = wide_spacing(layout, top, layer, wider, run, limit)
        name = f"{layer} wider than {wider:g} um, run above {run:g} um"
        if least is None:
            print(f"{name}: no such pair within {limit * SEARCH_FACTOR:g} um (limit {limit:g} um) ok")
            continue
        verdict = "ok" if least >= limit - 1e-9 else "VIOLATION"
        print(f"{name}: least space {least:.3f} um (limit {limit:g} um) {verdict}")
        violations += least < limit - 1e-9
    return violations


def main(argv):
    if len(argv) != 1:
        print("usage: python3 layout/rules.py LAYOUT.gds", file=sys.stderr)
        return 2
    try:
        violations = check(argv[0])
    except LayoutError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2
    if violations:
        print(f"rules: {violations} violation(s)")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
