"""IHP latch-up and wide-metal spacing measured on a GDS."""

import argparse
import math
import sys
from dataclasses import dataclass

import klayout.db as db

ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)

LU_B_LIMIT_UM = 20.0
CIRCLE_POINTS = 256


@dataclass(frozen=True)
class WideRule:
    layer: str
    gds: tuple
    width_um: float
    run_um: float
    space_um: float


# Space beside a wide line: wider than width_um over a parallel run above run_um
WIDE_RULES = [
    WideRule("Metal1", (8, 0), 0.30, 1.0, 0.22),
    WideRule("Metal1", (8, 0), 10.0, 10.0, 0.60),
    WideRule("Metal2", (10, 0), 0.39, 1.0, 0.24),
    WideRule("Metal2", (10, 0), 10.0, 10.0, 0.60),
    WideRule("Metal3", (30, 0), 0.39, 1.0, 0.24),
    WideRule("Metal3", (30, 0), 10.0, 10.0, 0.60),
    WideRule("Metal4", (50, 0), 0.39, 1.0, 0.24),
    WideRule("Metal4", (50, 0), 10.0, 10.0, 0.60),
    WideRule("Metal5", (67, 0), 0.39, 1.0, 0.24),
    WideRule("Metal5", (67, 0), 10.0, 10.0, 0.60),
    WideRule("TopMetal2", (134, 0), 5.0, 50.0, 5.0),
]


class RulesError(Exception):
    """The layout cannot be read or holds nothing to measure."""


def load(path):
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RulesError(f"cannot read {path}: {error}") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RulesError(f"{path} has {len(tops)} top cells, not one")
    return layout, tops[0]


def region(layout, top, gds):
    index = layout.find_layer(*gds)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def lu_b_worst_um(layout, top):
    """Largest distance from any point of N+ active outside an NWell to the nearest substrate tie."""
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    nwell = region(layout, top, NWELL)
    nplus = (activ - psd - region(layout, top, NSD_BLOCK)) - nwell
    ties = (activ & psd) - nwell
    if nplus.is_empty():
        raise RulesError("no N+ active area outside an NWell")
    if ties.is_empty():
        raise RulesError("no substrate tie")

    dbu = layout.dbu

    # grow the ties by an inscribed many-sided circle, so that a covered point is within reach
    def covered(reach_um):
        radius = reach_um / dbu / math.cos(math.pi / CIRCLE_POINTS)
        circle = db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                                      round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
                             for k in range(CIRCLE_POINTS)])
        grown = db.Region([polygon.minkowski_sum(circle, False) for polygon in ties.each()])
        return (nplus - grown).is_empty()

    low, high = 0.0, max(top.dbbox().width(), top.dbbox().height()) * 1.5
    if not covered(high):
        raise RulesError("an N+ area lies beyond the reach of every tie")
    while high - low > 0.01:
        middle = (low + high) / 2
        if covered(middle):
            high = middle
        else:
            low = middle
    return high


def wide_space_um(layout, top, rule):
    """Smallest space from a line wider than the rule's width to another shape, over the rule's run."""
    metal = region(layout, top, rule.gds)
    if metal.is_empty():
        return None
    dbu = layout.dbu
    half = round((rule.width_um / 2) / dbu) + 1
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return None

    # check the wide parts' own edges against the rest of the layer
    search = round(max(rule.space_um * 3, rule.space_um + 1.0) / dbu)
    pairs = wide.separation_check(metal - wide.sized(1), search, False, db.Metrics.Projection,
                                  None, round(rule.run_um / dbu))
    pairs += metal.space_check(search, False, db.Metrics.Projection, None, round(rule.run_um / dbu))
    distances = []
    wide_edges = wide.edges()
    for pair in pairs.each():
        first, second = pair.first, pair.second
        if not (wide_edges.interacting(db.Edges([first])).count()
                or wide_edges.interacting(db.Edges([second])).count()):
            continue
        distances.append(pair.distance() * dbu)
    return min(distances) if distances else None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    args = parser.parse_args(argv)

    try:
        layout, top = load(args.gds)
        print(f"reading {args.gds}, top cell {top.name}")
        failures = 0

        worst = lu_b_worst_um(layout, top)
        verdict = "ok" if worst <= LU_B_LIMIT_UM else "LU.b violated"
        failures += worst > LU_B_LIMIT_UM
        print(f"LU.b worst distance from N+ to a substrate tie: {worst:.2f} um "
              f"(limit {LU_B_LIMIT_UM:g} um) {verdict}")

        for rule in WIDE_RULES:
            space = wide_space_um(layout, top, rule)
            name = f"{rule.layer} wider than {rule.width_um:g} um over {rule.run_um:g} um"
            if space is None:
                print(f"{name}: no neighbour within reach")
                continue
            ok = space >= rule.space_um - 1e-6
            failures += not ok
            print(f"{name}: worst space {space:.3f} um (limit {rule.space_um:g} um) "
                  f"{'ok' if ok else 'wide-metal space violated'}")
    except RulesError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
