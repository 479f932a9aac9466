#!/usr/bin/env python3
"""Own measurement of two SG13G2 rules on a GDS: latch-up tie reach (LU.b) and the space beside wide metal."""
import argparse
import math
import sys

import klayout.db as db

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

TIE_REACH_UM = 20.0
CIRCLE_POINTS = 256

# figure, layers, line wider than, run above, least space (um)
WIDE_RULES = (
    ("m1_wide_space", ("Metal1",), 0.3, 1.0, 0.22),
    ("mx_wide_space", ("Metal2", "Metal3", "Metal4", "Metal5"), 0.39, 1.0, 0.24),
    ("m10_wide_space", ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5"), 10.0, 10.0, 0.6),
    ("tm2_wide_space", ("TopMetal2",), 5.0, 50.0, 5.0),
)


class RuleError(Exception):
    pass


def load(path, cell_name=None):
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: {error}")
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise RuleError(f"{path}: no cell {cell_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise RuleError(f"{path}: {len(tops)} top cells, name one")
        cell = tops[0]
    if cell.bbox().empty():
        raise RuleError(f"{path}: cell {cell.name} is empty")
    return layout, cell


def region(layout, cell, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    shapes = db.Region(cell.begin_shapes_rec(index))
    shapes.merge()
    return shapes


def circle(radius, dbu):
    # inscribed polygon, so the reach it gives is never longer than the rule's
    points = [db.Point(round(radius / dbu * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                       round(radius / dbu * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
              for k in range(CIRCLE_POINTS)]
    return db.Polygon(points)


def tie_reach_violations(layout, cell, reach=TIE_REACH_UM):
    """N+ areas outside a well with a part farther than reach from every contacted substrate tie."""
    activ = region(layout, cell, "Activ")
    psd = region(layout, cell, "pSD")
    nwell = region(layout, cell, "NWell")
    contacts = region(layout, cell, "Cont")
    nplus = activ - psd - nwell
    ties = ((activ & psd) - nwell).interacting(contacts)
    covered = ties.minkowski_sum(circle(reach, layout.dbu)) if not ties.is_empty() else db.Region()
    far = nplus - covered
    return far.count(), nplus.count(), ties.count()


def wide_space_violations(layout, cell, layers, width, run, space):
    """Gaps under space, with a parallel run above run, beside a part of a line wider than width."""
    count = 0
    shapes = 0
    half = round(width / layout.dbu / 2)
    for name in layers:
        metal = region(layout, cell, name)
        shapes += metal.count()
        if metal.is_empty():
            continue
        wide = metal.sized(-half).sized(half) & metal
        if wide.is_empty():
            continue
        wide_edges = wide.edges()
        gaps = metal.space_check(round(space / layout.dbu), False, db.Metrics.Euclidian, None,
                                 round(run / layout.dbu) + 1, None)
        for pair in gaps.each():
            if not (db.Edges(pair.first) & wide_edges).is_empty() or \
               not (db.Edges(pair.second) & wide_edges).is_empty():
                count += 1
    return count, shapes


def measure(path, cell_name=None):
    layout, cell = load(path, cell_name)
    figures = {}
    far, nplus, ties = tie_reach_violations(layout, cell)
    figures["lub_far"] = far
    figures["lub_nplus_areas"] = nplus
    figures["lub_ties"] = ties
    for figure, layers, width, run, space in WIDE_RULES:
        count, shapes = wide_space_violations(layout, cell, layers, width, run, space)
        figures[figure] = count
        figures[f"{figure}_shapes"] = shapes
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b tie reach and wide-metal space, measured on a GDS")
    parser.add_argument("gds")
    parser.add_argument("--cell")
    args = parser.parse_args(argv)
    try:
        figures = measure(args.gds, args.cell)
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
