#!/usr/bin/env python3
"""Own measurement of SG13G2 rules that sign-off does not see, and of the matching that a layout claims.

LU.b tie reach and NW.b1 well space are judged on nets, with diffusion split at every gate, so that a
transistor never joins its source and drain nets and a tap counts only where its metal reaches vss.
"""
import argparse
import math
import sys
import tomllib
from pathlib import Path

import klayout.db as db

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "PolyRes": (128, 0),
    "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
}

# labels, as Magic writes them: text on datatype 25 of each metal
LABELS = {
    "Metal1": (8, 25),
    "Metal2": (10, 25),
    "Metal3": (30, 25),
    "Metal4": (50, 25),
    "Metal5": (67, 25),
    "TopMetal1": (126, 25),
    "TopMetal2": (134, 25),
}

STACK = ("Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5",
         "TopVia1", "TopMetal1", "TopVia2", "TopMetal2")

TIE_NET = "vss"
TIE_REACH_UM = 20.0
WELL_SPACE_UM = 1.8
CIRCLE_POINTS = 256
CENTROID_LIMIT_UM = 0.1
PROBE_STEP_UM = 0.01

# figure, layers, line wider than, run above, least space (um)
WIDE_RULES = (
    ("m1_wide_space", ("Metal1",), 0.3, 1.0, 0.22),
    ("mx_wide_space", ("Metal2", "Metal3", "Metal4", "Metal5"), 0.39, 1.0, 0.24),
    ("m10_wide_space", ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5"), 10.0, 10.0, 0.6),
    ("tm2_wide_space", ("TopMetal2",), 5.0, 50.0, 5.0),
)

SELECTOR_KEYS = {"device", "gate", "terminal", "terminals", "through"}
DEVICES = {"nmos", "pmos", "rppd"}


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


class Nets:
    """Connectivity of one cell, diffusion cut at the gates and poly cut at the resistor bodies."""

    def __init__(self, layout, cell):
        self.dbu = layout.dbu
        cell.flatten(-1, True)
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
        l2n = self.l2n
        raw = {}
        for name, (layer, datatype) in LAYERS.items():
            index = layout.find_layer(layer, datatype)
            raw[name] = l2n.make_layer(index if index is not None else layout.layer(layer, datatype), name)
        activ, psd, nwell, gatpoly = raw["Activ"], raw["pSD"], raw["NWell"], raw["GatPoly"]
        diffusion = activ - gatpoly
        derived = {
            "poly": gatpoly - raw["PolyRes"],
            "ndiff": diffusion - psd - nwell,
            "ntap": (diffusion - psd) & nwell,
            "pdiff": (diffusion & psd) & nwell,
            "ptap": (diffusion & psd) - nwell,
        }
        for name, layer in derived.items():
            l2n.register(layer, name)
        self.layers = dict(derived, nwell=nwell, cont=raw["Cont"])
        for name in STACK:
            self.layers[name] = raw[name]

        self.gates = (activ & gatpoly).merged()
        self.gates_in_well = self.gates & nwell
        self.bodies = raw["PolyRes"].merged()
        self.nplus = (activ - psd - nwell).merged()

        layers = self.layers
        for layer in layers.values():
            l2n.connect(layer)
        for name in ("poly", "ndiff", "ntap", "pdiff", "ptap"):
            l2n.connect(layers["cont"], layers[name])
        l2n.connect(layers["ntap"], layers["nwell"])
        l2n.connect(layers["cont"], layers["Metal1"])
        for lower, upper in zip(STACK, STACK[1:]):
            l2n.connect(layers[lower], layers[upper])
        for metal, (layer, datatype) in LABELS.items():
            index = layout.find_layer(layer, datatype)
            if index is None:
                continue
            text = l2n.make_text_layer(index, f"{metal}_label")
            l2n.connect(layers[metal], text)
        l2n.extract_netlist()
        self.circuit = next(l2n.netlist().each_circuit_top_down())

    def named(self, name):
        nets = [net for net in self.circuit.each_net() if name in net.name.split(",")]
        if not nets:
            raise RuleError(f"no net is labelled {name}")
        return nets

    def shapes(self, nets, layer):
        found = db.Region()
        for net in nets:
            found += self.l2n.shapes_of_net(net, self.layers[layer], True)
        return found.merged()

    def probe(self, layer, x, y):
        return self.l2n.probe_net(self.layers[layer], db.DPoint(x, y))

    def wells(self):
        """The n-well shapes of each net; a well with no tap is a net of its own."""
        groups = []
        covered = db.Region()
        for net in self.circuit.each_net():
            shapes = self.l2n.shapes_of_net(net, self.layers["nwell"], True).merged()
            if not shapes.is_empty():
                groups.append(shapes)
                covered += shapes
        for polygon in (self.layers["nwell"].merged() - covered).each():
            groups.append(db.Region(polygon))
        return groups


def tie_reach_violations(nets, reach=TIE_REACH_UM):
    """N+ areas outside a well with a part farther than reach from every tie whose metal reaches vss."""
    ties = nets.shapes(nets.named(TIE_NET), "ptap")
    covered = ties.minkowski_sum(circle(reach, nets.dbu)) if not ties.is_empty() else db.Region()
    far = nets.nplus - covered
    return far.count(), nets.nplus.count(), ties.count()


def well_space_violations(nets, space=WELL_SPACE_UM):
    """Gaps under space between n-wells on different nets (NW.b1)."""
    groups = nets.wells()
    count = 0
    for index, group in enumerate(groups):
        others = db.Region()
        for other in groups[index + 1:]:
            others += other
        if others.is_empty():
            continue
        count += group.separation_check(others, round(space / nets.dbu)).count()
    return count, len(groups)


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


def centroid(polygon, dbu):
    """Area and centre of a polygon's hull, in um."""
    points = [(point.x * dbu, point.y * dbu) for point in polygon.each_point_hull()]
    area = cx = cy = 0.0
    for (x0, y0), (x1, y1) in zip(points, points[1:] + points[:1]):
        cross = x0 * y1 - x1 * y0
        area += cross
        cx += (x0 + x1) * cross
        cy += (y0 + y1) * cross
    area /= 2
    if area == 0:
        raise RuleError(f"degenerate shape at {points[0]}")
    return abs(area), cx / (6 * area), cy / (6 * area)


def terminal_nets(nets, polygon, layers):
    """Nets found just outside each side of a gate or resistor body, on the layers given."""
    box = polygon.bbox()
    dbu = nets.dbu
    left, right, bottom, top = box.left * dbu, box.right * dbu, box.bottom * dbu, box.top * dbu
    x, y = (left + right) / 2, (bottom + top) / 2
    found = []
    for px, py in ((left - PROBE_STEP_UM, y), (right + PROBE_STEP_UM, y),
                   (x, bottom - PROBE_STEP_UM), (x, top + PROBE_STEP_UM)):
        for layer in layers:
            net = nets.probe(layer, px, py)
            if net is not None:
                found.append(net)
                break
    return found


def devices(nets):
    """Every MOS finger and resistor body, with its nets and the area and centre of its shape."""
    found = []
    wells = nets.gates_in_well
    for polygon in nets.gates.each():
        kind = "pmos" if not (db.Region(polygon) & wells).is_empty() else "nmos"
        area, x, y = centroid(polygon, nets.dbu)
        gate = nets.probe("poly", x, y)
        sides = terminal_nets(nets, polygon, ("pdiff",) if kind == "pmos" else ("ndiff",))
        found.append({"device": kind, "gate": gate, "terminals": sides, "area": area, "x": x, "y": y})
    for polygon in nets.bodies.each():
        area, x, y = centroid(polygon, nets.dbu)
        found.append({"device": "rppd", "gate": None, "terminals": terminal_nets(nets, polygon, ("poly",)),
                      "area": area, "x": x, "y": y})
    return found


def net_names(net):
    return set(net.name.split(",")) if net is not None and net.name else set()


def select(found, selector, where):
    unknown = set(selector) - SELECTOR_KEYS
    if unknown:
        raise RuleError(f"{where}: unknown key {', '.join(sorted(unknown))}")
    if selector.get("device") not in DEVICES:
        raise RuleError(f"{where}: device must be one of {', '.join(sorted(DEVICES))}")
    chosen = [item for item in found if item["device"] == selector["device"]]
    if "gate" in selector:
        chosen = [item for item in chosen if selector["gate"] in net_names(item["gate"])]
    if "terminal" in selector:
        chosen = [item for item in chosen
                  if any(selector["terminal"] in net_names(net) for net in item["terminals"])]
    if "terminals" in selector:
        first, second = selector["terminals"]
        chosen = [item for item in chosen if len(item["terminals"]) == 2 and any(
            first in net_names(one) and second in net_names(other)
            for one, other in (item["terminals"], item["terminals"][::-1]))]
    if "through" in selector:
        inner = selector["through"]
        partners = select(found, inner, f"{where}, through")
        ends = {net.cluster_id for item in partners for net in item["terminals"]
                if inner.get("terminal") not in net_names(net)}
        chosen = [item for item in chosen if any(net.cluster_id in ends for net in item["terminals"])]
    if not chosen:
        raise RuleError(f"{where}: selects no device")
    return chosen


def matched_sets(nets, path):
    """Largest distance between the centroids of any two groups of each set, in um."""
    try:
        plan = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RuleError(f"{path}: {error}")
    found = devices(nets)
    results = []
    for index, entry in enumerate(plan.get("set", [])):
        name = entry.get("name")
        where = f"{path}: set {name or index}"
        if not name or not name.isidentifier():
            raise RuleError(f"{where}: needs a plain name")
        limit = entry.get("limit_um", CENTROID_LIMIT_UM)
        if limit != CENTROID_LIMIT_UM and not entry.get("reason"):
            raise RuleError(f"{where}: a limit other than {CENTROID_LIMIT_UM} um needs a reason")
        groups = entry.get("groups", [])
        if len(groups) < 2:
            raise RuleError(f"{where}: needs two groups or more")
        centres = []
        for number, selector in enumerate(groups):
            chosen = select(found, selector, f"{where}, group {number + 1}")
            area = sum(item["area"] for item in chosen)
            centres.append((sum(item["area"] * item["x"] for item in chosen) / area,
                            sum(item["area"] * item["y"] for item in chosen) / area))
        offset = max(math.dist(first, second) for first in centres for second in centres)
        results.append((name, offset, limit))
    if not results:
        raise RuleError(f"{path}: no matched set")
    return results


def measure(path, cell_name=None, matching=None):
    return measure_cell(*load(path, cell_name), matching)


def measure_cell(layout, cell, matching=None):
    nets = Nets(layout, cell)
    figures = {}
    far, nplus, ties = tie_reach_violations(nets)
    figures["lub_far"] = far
    figures["lub_nplus_areas"] = nplus
    figures["lub_ties"] = ties
    figures["nw_space"], figures["nw_nets"] = well_space_violations(nets)
    for figure, layers, width, run, space in WIDE_RULES:
        count, shapes = wide_space_violations(layout, cell, layers, width, run, space)
        figures[figure] = count
        figures[f"{figure}_shapes"] = shapes
    sets = matched_sets(nets, matching) if matching else []
    return figures, sets


TOTALS = ("lub_far", "nw_space") + tuple(rule[0] for rule in WIDE_RULES)


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b, NW.b1, wide-metal space and matched centroids on GDS files")
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--cell", help="the cell to measure, with one file; default its single top cell")
    parser.add_argument("--matching", help="folder of NAME.toml files that declare each cell's matched sets")
    args = parser.parse_args(argv)
    if args.cell and len(args.gds) > 1:
        parser.error("--cell takes one file")
    totals = dict.fromkeys(TOTALS, 0)
    misses = 0
    worst = 0.0
    lines = []
    try:
        for path in args.gds:
            layout, cell = load(path, args.cell)
            matching = Path(args.matching) / f"{cell.name}.toml" if args.matching else None
            figures, sets = measure_cell(layout, cell, matching)
            for name, value in figures.items():
                lines.append(f"{cell.name}_{name} = {value}")
            for name in TOTALS:
                totals[name] += figures[name]
            for name, offset, limit in sets:
                lines.append(f"{cell.name}_{name}_centroid_um = {offset:.4f}")
                misses += offset > limit
                if limit == CENTROID_LIMIT_UM:
                    worst = max(worst, offset)
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    for name, value in totals.items():
        print(f"{name} = {value}")
    if args.matching:
        print(f"centroid_misses = {misses}")
        print(f"centroid_um = {worst:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
