import argparse
import json
import math
import sys
from pathlib import Path

from plots import PlotError, read_top

# signoff's area and the box read here come from the same GDS; more than this apart means another layout
AREA_TOLERANCE = 1e-3


class DrawnError(Exception):
    pass


def read_areas(path):
    """CELL.area_um2 figures of a signoff report, by cell."""
    path = Path(path)
    if not path.is_file():
        raise DrawnError(f"{path}: no such file")
    try:
        figures = json.loads(path.read_text())["figures"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise DrawnError(f"{path}: no figures in the report ({error})")
    areas = {}
    for name, value in figures.items():
        cell, _, figure = name.rpartition(".")
        if figure != "area_um2":
            continue
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise DrawnError(f"{path}: {name} is not a number: {value!r}")
        areas[cell] = float(value)
    return areas


def read_box(path):
    try:
        name, box = read_top(path)
    except PlotError as error:
        raise DrawnError(str(error))
    if box.empty():
        raise DrawnError(f"{path}: {name} is empty")
    return name, box.width(), box.height()


def table(reports, files, run):
    areas = {}
    for report in reports:
        for cell, area in read_areas(report).items():
            if cell in areas and areas[cell] != area:
                raise DrawnError(f"{report}: {cell}.area_um2 is {area}, another report gives {areas[cell]}")
            areas[cell] = area
    rows = []
    for path in files:
        name, width, height = read_box(path)
        if name not in areas:
            raise DrawnError(f"no report gives {name}.area_um2")
        if abs(areas[name] - width * height) > AREA_TOLERANCE * areas[name]:
            raise DrawnError(f"{path}: box of {width * height:.1f} um2, the report gives {areas[name]:.1f} um2")
        rows.append((name, width, height, areas[name]))

    lines = [
        f".. written by doc/drawn.py from the GDS files and signoff's LVS area figures of {run}",
        "",
        ".. list-table:: Drawn cells, bounding boxes",
        "   :header-rows: 1",
        "",
        "   * - Cell",
        "     - Width (µm)",
        "     - Height (µm)",
        "     - Area (µm²)",
    ]
    for name, width, height, area in rows:
        lines += [f"   * - {name}", f"     - {width:.1f}", f"     - {height:.1f}", f"     - {area:,.0f}"]
    if len(rows) > 1:
        lines += ["   * - all drawn cells", "     -", "     -", f"     - {sum(row[3] for row in rows):,.0f}"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="size and area of each drawn cell from its GDS and the signoff reports of a run")
    parser.add_argument("gds", nargs="+", help="the drawn cells, in order")
    parser.add_argument("--reports", nargs="+", required=True, help="signoff's report.json files of the run")
    parser.add_argument("--run", required=True, help="words naming the run")
    parser.add_argument("-o", "--out", required=True)
    args = parser.parse_args(argv)
    try:
        text = table(args.reports, args.gds, args.run)
    except DrawnError as error:
        print(f"drawn: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
