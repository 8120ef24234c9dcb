import argparse
import math
import os
import sys

import klayout.db as db

# layer numbers from the kit's layer properties (libs.tech/klayout/tech/sg13g2.lyp)
ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
CONT = (6, 0)
METALS = {
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
    "Metal5": (67, 0), "TopMetal2": (134, 0),
}

LATCHUP_REACH = 20.0

# layer, wider than (um), parallel run above (um), minimum space (um)
WIDE_SPACING = [
    ("Metal1", 0.3, 1.0, 0.22),
    ("Metal2", 0.39, 1.0, 0.24),
    ("Metal3", 0.39, 1.0, 0.24),
    ("Metal4", 0.39, 1.0, 0.24),
    ("Metal5", 0.39, 1.0, 0.24),
    ("Metal1", 10.0, 10.0, 0.6),
    ("Metal2", 10.0, 10.0, 0.6),
    ("Metal3", 10.0, 10.0, 0.6),
    ("Metal4", 10.0, 10.0, 0.6),
    ("Metal5", 10.0, 10.0, 0.6),
    ("TopMetal2", 5.0, 50.0, 5.0),
]


class Unreadable(Exception):
    pass


def load(path):
    if not os.path.isfile(path):
        raise Unreadable("no layout at %s" % path)
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise Unreadable("cannot read %s: %s" % (path, str(error).splitlines()[0]))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise Unreadable("%s has %d top cells, expected one" % (path, len(tops)))
    return layout, tops[0]


def flat(layout, top, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    region = db.Region(top.begin_shapes_rec(index))
    region.merged_semantics = True
    return region.merged()


def circle(radius, dbu, points=256):
    # inscribed, so the reach is never overstated
    r = radius / dbu
    return db.Polygon([db.Point(round(r * math.cos(2 * math.pi * k / points)),
                                round(r * math.sin(2 * math.pi * k / points))) for k in range(points)])


def uncovered(nplus, ties, reach, dbu):
    if ties.is_empty():
        return nplus.dup()
    return nplus - ties.minkowski_sum(circle(reach, dbu))


def latchup(layout, top):
    dbu = layout.dbu
    activ, psd, nwell, cont = (flat(layout, top, spec) for spec in (ACTIV, PSD, NWELL, CONT))
    nplus = activ - nwell - psd
    ties = ((activ & psd) - nwell).interacting(cont)
    if nplus.is_empty():
        return 0, "no N+ outside the wells"
    far = uncovered(nplus, ties, LATCHUP_REACH, dbu)
    count = sum(1 for polygon in nplus.each() if not (db.Region(polygon) & far).is_empty())

    # farthest reach: the smallest grown distance that covers every N+ region, to 5 nm
    if ties.is_empty():
        worst = "no substrate tie"
    else:
        low, high = 0.0, LATCHUP_REACH
        while not uncovered(nplus, ties, high, dbu).is_empty() and high < 1e4:
            low, high = high, high * 2
        while high - low > 0.005:
            middle = (low + high) / 2
            if uncovered(nplus, ties, middle, dbu).is_empty():
                high = middle
            else:
                low = middle
        worst = "farthest N+ %.3f um from a tie (at most %g)" % (high, LATCHUP_REACH)
    return count, worst


def wide_spacing(layout, top):
    dbu = layout.dbu
    count, worst = 0, None
    for name, width, run, space in WIDE_SPACING:
        metal = flat(layout, top, METALS[name])
        if metal.is_empty():
            continue
        half = round(width / 2 / dbu)
        wide = metal.sized(-half).sized(half)
        if wide.is_empty():
            continue
        wide_edges = metal.edges() & wide.edges()
        pairs = wide_edges.separation_check(
            metal.edges(), round(space / dbu), False, db.Metrics.Projection, None,
            round(run / dbu) + 1, None)
        # two wide lines report each other: count every place once
        places = {}
        for pair in pairs.each():
            if pair.distance() > 0:
                places.setdefault(pair.bbox(), pair)
        for pair in places.values():
            gap = pair.distance() * dbu
            count += 1
            if worst is None or gap / space < worst[0] / worst[2]:
                worst = (gap, name, space, pair.bbox().center().to_dtype(dbu))
    if worst is None:
        return count, "no wide line too close"
    gap, name, space, where = worst
    return count, "closest %.3f um on %s (at least %g) at (%.3f, %.3f)" % (gap, name, space, where.x, where.y)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Latch-up reach and wide-metal spacing on a flattened GDS.")
    parser.add_argument("gds")
    args = parser.parse_args(argv)
    try:
        layout, top = load(args.gds)
    except Unreadable as error:
        print("FAIL  %s" % error)
        return 2

    status = 0
    for label, check in (("LU.b latch-up reach", latchup), ("wide-metal spacing", wide_spacing)):
        try:
            count, worst = check(layout, top)
        except Exception as error:
            print("FAIL  %-20s could not run: %s" % (label, error))
            status = 2
            continue
        print("%s  %-20s %d violations, %s" % ("PASS" if count == 0 else "FAIL", label, count, worst))
        if count:
            status = max(status, 1)
    return status


if __name__ == "__main__":
    sys.exit(main())
