# ----------------------------------------------------------------------------------------------
# rules.py: LU.b and M1.e, M2.e measured on a layout
# ----------------------------------------------------------------------------------------------
# $PYTHON_EXE layout/rules.py GDS [CELL]; exit 1 on a violation, 2 when the layout can't be read.
import math
import sys

import klayout.db as db

# kit values: SG13G2 layout rules, 7.2 (LU.b), 5.16 (M1.e), 5.17 (M2.e)
LU_B = 20.0                      # um, N+ outside an n-well to a substrate tie
WIDE = {"m1e": ((8, 0), 0.30, 1.0, 0.22), "m2e": ((10, 0), 0.39, 1.0, 0.24)}  # layer, wider than, run above, space
REACH = 2.0                      # um searched beside a wide line; a figure of 2.000 means nothing nearer
SIDES = 128                      # polygon standing in for a circle, vertices on it

ACTIV, PSD, NSD_BLOCK, NWELL, PWELL_BLOCK = (1, 0), (14, 0), (7, 21), (31, 0), (46, 21)


def read(path, name):
    layout = db.Layout()
    layout.read(path)
    if name:
        if not layout.has_cell(name):
            raise ValueError(f"{path} has no cell {name}")
        return layout, layout.cell(name)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{path} has {len(tops)} top cells; name one")
    return layout, tops[0]


def circle(r):
    return db.Polygon([db.Point(round(r * math.cos(2 * math.pi * k / SIDES)), round(r * math.sin(2 * math.pi * k / SIDES)))
                       for k in range(SIDES)])


def lu_b(layout, cell):
    """(largest distance from N+ outside an n-well to a substrate tie in um, N+ regions beyond LU_B, places)."""
    def region(layer):
        return db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()

    pwell = db.Region(cell.bbox().enlarged(1, 1)) - region(NWELL) - region(PWELL_BLOCK)
    activ = region(ACTIV)
    nplus = (activ - region(PSD) - region(NSD_BLOCK)) & pwell
    ties = activ & region(PSD) & pwell
    if nplus.is_empty():
        return 0.0, 0, []
    if ties.is_empty():
        return math.inf, nplus.count(), [p.bbox().center() for p in nplus.each()]

    def covered(d):
        return (nplus - ties.minkowski_sum(circle(d))).is_empty()

    lo, hi = 0, round(cell.bbox().perimeter())
    while hi - lo > 1:
        mid = (lo + hi) // 2
        lo, hi = (lo, mid) if covered(mid) else (mid, hi)
    far = hi * layout.dbu
    limit = round(LU_B / layout.dbu)
    beyond = nplus - ties.minkowski_sum(circle(limit))
    outside = [p for p in nplus.each() if not (db.Region(p) & beyond).is_empty()]
    return far, len(outside), [p.bbox().center() for p in outside]


def wide_space(layout, cell, layer, wider, run, space):
    """(least space or notch beside a line wider than 'wider' over a run above 'run', pairs below 'space', places)."""
    metal = db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()
    half = round(wider / layout.dbu / 2)
    sides = (metal.sized(-half).sized(half) & metal).edges()
    pairs = metal.space_check(round(REACH / layout.dbu), False, db.Metrics.Euclidian, None, round(run / layout.dbu) + 1, None)
    gaps = sorted((pair.distance(), pair.bbox().center()) for pair in pairs.each()
                  if not (db.Edges([pair.first]) & sides).is_empty() or not (db.Edges([pair.second]) & sides).is_empty())
    least = gaps[0][0] * layout.dbu if gaps else REACH
    low = [place for gap, place in gaps if gap < round(space / layout.dbu)]
    return least, len(low), low


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: rules.py GDS [CELL]", file=sys.stderr)
        return 2
    try:
        layout, cell = read(argv[1], argv[2] if len(argv) == 3 else None)
    except (RuntimeError, ValueError) as error:
        print(f"rules.py: {error}", file=sys.stderr)
        return 2

    def report(figure, value, rule, count, places, text, after=""):
        print(f"{figure} = {value:.3f}")
        print(f"{rule}_violations = {count}")
        for place in places:
            print(f"{text} at ({place.x * layout.dbu:.3f}, {place.y * layout.dbu:.3f}){after}", file=sys.stderr)
        return count > 0

    far, count, places = lu_b(layout, cell)
    failed = report("lu_b_far_um", far, "lu_b", count, places, "LU.b: N+", f" lies over {LU_B} um from a substrate tie")
    for name, (layer, wider, run, space) in WIDE.items():
        least, count, places = wide_space(layout, cell, layer, wider, run, space)
        failed |= report(f"{name}_space_um", least, name, count, places, f"{name[:2].upper()}.e: under {space} um beside a wide line")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
