import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

COLUMNS = ["row", "where", "value", "unit", "netlist"]
WHERE = re.compile(r"^(?P<corner>\w+)(?: sample (?P<sample>\d+)|, (?P<statistic>\S+) of (?P<count>\d+) samples)?$")
EXTRACTED = re.compile(r"^\*\s*(\S+), extracted\b", re.MULTILINE)
MODEL_ROWS = {"model_agreement", "thd_model"}
COMMAND_SOURCES = {"rules": "drawn cells"}
KIND_COLUMN = {"tt": "typ", "ss": "min", "ff": "max"}
UNITS = {"uS": "µS", "um2": "µm²", "code steps": "steps"}

# parameter and conditions of each row, in datasheet words
WORDS = {
    "function_tt": ("Tracking of codes 32 and 8 against code 63", "whole channel after enable, 100 mV peak, 10 kHz"),
    "function": ("Tracking of codes 32 and 8 against code 63", "whole channel after enable, 100 mV peak, 10 kHz"),
    "linearity": ("Gm deviation from its best-fit line", "codes 2 to 63, 50 mV DC input"),
    "ratio": ("Gm(63)/Gm(2)", "50 mV DC input"),
    "gm_fs": ("Full-scale Gm, Gm(63)", "50 mV DC input, untrimmed"),
    "thd_code16": ("THD of the output current", "code 16, 100 mV peak, 10 kHz"),
    "thd_code63": ("THD of the output current", "code 63, 100 mV peak, 10 kHz"),
    "bandwidth": ("−3 dB bandwidth of the output current", "code 63"),
    "offset": ("Input-referred offset", "code 32, no trim"),
    "power": ("Supply power", "code 63, 100 mV peak"),
    "model_agreement": ("Model Gm against transistors", "codes 8, 32 and 63, parameters from block runs"),
    "thd_model": ("THD of the output current, largest over all codes", "150 mV peak"),
    "cmrr": ("CMRR", "DC, code 63, ±100 mV of common mode around 1.65 V"),
    "area": ("Area of the drawn gain cell", "bounding box"),
    "ratio_mismatch": ("Gm(63)/Gm(2)", "50 mV DC input"),
    "intercept": ("Chord intercept of Gm through codes 2 and 63", "50 mV DC input"),
    "g0_sigma": ("Spread of the chord intercept of Gm", "50 mV DC input"),
    "margin_core": ("Smallest Vds − Vdsat in the gain cell", "code 63, at the 150 mV peaks"),
    "margin_pair": ("Smallest Vds − Vdsat in the input pair", "code 63, at the 150 mV peaks"),
    "budget_pair": ("Linearity share of the input pair", "codes 2 to 63, 50 mV DC, pair bench"),
    "budget_dac": ("Linearity share of the DAC", "codes 2 to 63, DAC bench with mismatch"),
    "budget_dac_nominal": ("Linearity share of the DAC", "codes 2 to 63, DAC bench without mismatch"),
    "budget_bow": ("Bow of the squarers and output mirrors together", "codes 2 to 63, core bench"),
    "budget_squarer": ("Linearity share of the squarers", "codes 2 to 63, core bench"),
    "budget_mirror": ("Linearity share of the output mirrors", "codes 2 to 63, core bench"),
    "off_stress": ("Largest device voltage with enable low, less the supply", "enable low"),
    "off_op": ("Operating points found only by the transient fallback", "enable low"),
    "tie_reach": ("N+ areas farther than 20 µm from a substrate tie on vss (LU.b)", "every drawn cell"),
    "nw_spacing": ("Gaps under 1.8 µm between n-wells on different nets (NW.b1)", "every drawn cell"),
    "centroid": ("Matched sets whose centroids lie apart", "every drawn cell, 0.1 µm unless reasoned"),
    "cap_match": ("A-to-B difference of the gain cell's extracted net capacitance", "squarer, mirror and pedestal nets"),
    "wake_wrong": ("Output excursion against its final polarity after enable", "code 63, 50 mV DC input"),
    "wake_settle": ("Settling within 1 % after enable", "code 63, 50 mV DC input"),
    "wide_metal1": ("Gaps under 0.22 µm beside wide Metal1", "width above 0.3 µm, run above 1 µm"),
    "wide_metal2_5": ("Gaps under 0.24 µm beside wide Metal2 to Metal5", "width above 0.39 µm, run above 1 µm"),
    "wide_metal10": ("Gaps under 0.6 µm beside wide Metal1 to Metal5", "width and run above 10 µm"),
    "wide_topmetal2": ("Gaps under 5 µm beside wide TopMetal2", "width above 5 µm, run above 50 µm"),
    "pole_sqa": ("Pole of node sqa, the squarer inputs", "code 63, driving-point impedance"),
    "pole_sum": ("Pole of node S, the squarer outputs", "code 63, driving-point impedance"),
    "pole_da": ("Pole of the pair's PMOS diode nodes", "code 63, driving-point impedance"),
    "pole_na": ("Pole of the pair's NMOS cross-mirror nodes", "code 63, driving-point impedance"),
    "pole_cross": ("Pole of the cross-path PMOS diode", "code 63, driving-point impedance"),
}


class CharacteristicsError(Exception):
    pass


# configuration

def read_toml(path):
    path = Path(path)
    if not path.is_file():
        raise CharacteristicsError(f"{path}: no such file")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CharacteristicsError(f"{path}: {error}")


def read_config(path, root):
    """Corners, rows and bench names of a signoff configuration and the files it includes."""
    own = read_toml(path)
    includes = own.get("include", [])
    included = [read_toml(root / name) for name in ([includes] if isinstance(includes, str) else includes)]

    corners = {}
    rows = {}
    for document, specification in [(item, True) for item in included] + [(own, False)]:
        for corner in document.get("corner", []):
            corners[corner["name"]] = corner
        for spec in document.get("spec", []):
            if spec["name"] in rows:
                raise CharacteristicsError(f"{path}: row {spec['name']} is written twice")
            rows[spec["name"]] = dict(spec, specification=specification)
    if not corners:
        raise CharacteristicsError(f"{path}: no corners")
    benches = {bench["name"] for document in included + [own] for bench in document.get("bench", [])}
    # a list in the configuration's order, so that the sources name their cells the same way on every run
    cells = list(own.get("library", {}).get("cells", []))
    for document in included + [own]:
        cells += [cell["name"] for cell in document.get("cell", []) if cell["name"] not in cells]
    return corners, rows, benches, cells


# values

def read_values(path):
    path = Path(path)
    if not path.is_file():
        raise CharacteristicsError(f"{path}: no such file")
    with path.open(newline="") as stream:
        reader = csv.reader(stream)
        header = next(reader, None)
        if header is None:
            raise CharacteristicsError(f"{path}: empty")
        missing = [name for name in COLUMNS if name not in header]
        if missing:
            raise CharacteristicsError(f"{path}: missing columns {', '.join(missing)}")
        index = {name: header.index(name) for name in COLUMNS}
        values = []
        for fields in reader:
            number = reader.line_num
            if not fields:
                continue
            if len(fields) != len(header):
                raise CharacteristicsError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
            entry = {name: fields[index[name]].strip() for name in COLUMNS}
            try:
                entry["value"] = float(entry["value"])
            except ValueError:
                raise CharacteristicsError(f"{path}:{number}: value is not a number: {entry['value']!r}")
            if not math.isfinite(entry["value"]):
                raise CharacteristicsError(f"{path}:{number}: value is {fields[index['value']]}")
            match = WHERE.match(entry["where"])
            entry["corner"] = match["corner"] if match else None
            entry["sample"] = int(match["sample"]) if match and match["sample"] else None
            entry["statistic"] = match["statistic"] if match else None
            entry["count"] = int(match["count"]) if match and match["count"] else None
            entry["line"] = f"{path}:{number}"
            entry["folder"] = path.parent
            values.append(entry)
    if not values:
        raise CharacteristicsError(f"{path}: no values")
    return values


def run_folders(spec_folder, bench, entry):
    folder = Path(spec_folder) / bench
    if entry["statistic"]:
        runs = sorted(folder.glob(f"{entry['corner']}_sample_*"))
    elif entry["sample"] is not None:
        runs = [folder / f"{entry['corner']}_sample_{entry['sample']}"]
    else:
        runs = [folder / entry["corner"]]
    return runs


def geometry(spec, cells):
    figure_bench = spec["figure"].split(".", 1)[0]
    return figure_bench.startswith("$") or figure_bench in cells


def netlist_kind(extracted, cells):
    """'extracted' where every listed cell was extracted, else the extracted ones by name, or 'schematic'."""
    if not extracted:
        return "schematic"
    if cells and all(cell in extracted for cell in cells):
        return "extracted"
    return "extracted " + ", ".join([cell for cell in cells if cell in extracted] or extracted)


def source(name, spec, entries, benches, cells):
    figure_bench = spec["figure"].split(".", 1)[0]
    if name in MODEL_ROWS or figure_bench == "model":
        return "model"
    if geometry(spec, cells):
        return "drawn cells"
    kinds = set()
    for entry in entries:
        netlist = entry["netlist"]
        if netlist == "layout":
            kinds.add("extracted")
        elif netlist == "configured" and figure_bench in COMMAND_SOURCES:
            kinds.add(COMMAND_SOURCES[figure_bench])
        # signoff writes "configured" once every listed cell has a layout, so the run's own cell listing
        # tells what was simulated
        elif netlist in ("schematic", "configured") and figure_bench in benches:
            runs = run_folders(entry["folder"], figure_bench, entry)
            if not runs:
                raise CharacteristicsError(
                    f"row {name}: no run of {figure_bench} at {entry['where']} in {entry['folder']}")
            for run in runs:
                listing = run / "cells.spice"
                if not listing.is_file():
                    raise CharacteristicsError(f"row {name}: {listing} is missing, so its netlist is unknown")
                kinds.add(netlist_kind(EXTRACTED.findall(listing.read_text()), cells))
        else:
            raise CharacteristicsError(f"row {name}: no source is known for netlist {netlist!r} of {spec['figure']}")
    if len(kinds) != 1:
        raise CharacteristicsError(f"row {name}: its runs come from {' and '.join(sorted(kinds))}")
    return kinds.pop()


# figures

def worst(values, spec):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        return min(values, key=lambda value: min(value - low, high - value))
    if high is not None:
        return max(values)
    if low is not None:
        return min(values)
    raise CharacteristicsError(f"row {spec['name']}: samples without a limit have no worst")


def characterise(name, spec, entries, corners):
    """Min, typ and max of one row, and the words that say how they were taken."""
    by_corner = {}
    for entry in entries:
        by_corner.setdefault(entry["corner"], []).append(entry)
    order = list(corners)
    measured = sorted(by_corner, key=lambda corner: order.index(corner) if corner in order else -1)

    kind = spec.get("statistic")
    figures = {}
    counts = set()
    for corner in measured:
        group = by_corner[corner]
        shapes = {"sample" if entry["sample"] is not None else entry["statistic"] or "nominal" for entry in group}
        if len(shapes) != 1:
            mixed = " and ".join(sorted(shapes))
            raise CharacteristicsError(f"row {name}: {corner or 'no corner'} mixes {mixed} values")
        shape = shapes.pop()
        values = [entry["value"] for entry in group]
        if shape == "nominal":
            if len(values) != 1:
                raise CharacteristicsError(f"row {name}: {len(values)} nominal values at {corner or 'no corner'}")
            figures[corner] = (None, values[0], None)
        elif shape == "sample":
            if kind:
                raise CharacteristicsError(f"row {name}: single samples where the {kind} of the samples is judged")
            figures[corner] = (None, worst(values, spec), None)
            counts.add(len(values))
        else:
            if shape != kind:
                raise CharacteristicsError(f"row {name}: values.csv gives the {shape}, the configuration {kind}")
            counts.update(entry["count"] for entry in group)
            if kind == "3sigma":
                if len(values) != 2:
                    raise CharacteristicsError(f"row {name}: 3sigma at {corner} needs two values, not {len(values)}")
                figures[corner] = (min(values), sum(values) / 2, max(values))
            else:
                if len(values) != 1:
                    raise CharacteristicsError(f"row {name}: {kind} at {corner} needs one value, not {len(values)}")
                figures[corner] = (None, values[0], None)

    notes = []
    if counts:
        count = " or ".join(str(number) for number in sorted(counts))
        phrase = {
            None: f"worst of {count} mismatch samples",
            "3sigma": f"mean and ±3σ of {count} mismatch samples",
            "sigma": f"σ of {count} mismatch samples",
            "mean": f"mean of {count} mismatch samples",
            "sigma/mean": f"σ/mean of {count} mismatch samples",
        }.get(kind, f"{kind} of {count} mismatch samples")
        notes.append(phrase + (" at each corner" if len(measured) > 1 else ""))

    cells = {"min": None, "typ": None, "max": None}
    if kind == "3sigma":
        cells["min"] = min(figures[corner][0] for corner in measured)
        cells["max"] = max(figures[corner][2] for corner in measured)
        if "tt" in figures:
            cells["typ"] = figures["tt"][1]
    elif len(measured) == 1:
        corner = measured[0]
        process = corners[corner]["process"] if corner in corners else "tt"
        if process not in KIND_COLUMN:
            raise CharacteristicsError(f"row {name}: corner {corner} of process {process} has no column")
        cells[KIND_COLUMN[process]] = figures[corner][1]
    else:
        centres = [figures[corner][1] for corner in measured]
        cells["min"], cells["max"] = min(centres), max(centres)
        if "tt" in figures:
            cells["typ"] = figures["tt"][1]

    return cells, notes, measured, counts


def corner_words(corner):
    return f"{corner['name']} ({corner['vdd']:.1f} V, {number(corner['temp'], exact=True)} °C)"


def join(items):
    items = list(items)
    if len(items) < 2:
        return "".join(items)
    return ", ".join(items[:-1]) + " and " + items[-1]


# text

def number(value, exact=False):
    if value is None:
        return ""
    if exact:
        return ("−" if value < 0 else "") + f"{abs(value):g}"
    if value == 0:
        return "0"
    digits = max(0, 3 - math.floor(math.log10(abs(value))))
    text = f"{abs(value):.{digits}f}"
    if "." in text:
        text = text.rstrip("0").rstrip(".")
    return ("−" if value < 0 and float(text) != 0 else "") + text


def limit_words(spec):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        text = f"{number(low, exact=True)} to {number(high, exact=True)}"
    elif high is not None:
        text = f"≤ {number(high, exact=True)}"
    elif low is not None:
        text = f"≥ {number(low, exact=True)}"
    else:
        text = "reported"
    return text + " (stretch)" if spec.get("stretch") and (low is not None or high is not None) else text


def escape(text):
    return re.sub(r"([\\*`|_])", r"\\\1", text)


def table(title, lines):
    header = ["Row", "Parameter", "Conditions", "Min", "Typ", "Max", "Unit", "Limit", "Source"]
    out = [f".. list-table:: {title}", "   :header-rows: 1", "   :widths: 12 24 24 7 7 7 6 9 10", ""]
    for line in [header] + lines:
        out.append(f"   * - {line[0]}")
        out.extend(f"     - {cell}" if cell else "     -" for cell in line[1:])
    return out


def render(spec_folders, run, corners, rows, values, benches, cells, partial):
    grouped = {}
    places = {}
    for entry in values:
        if entry["row"] not in rows:
            raise CharacteristicsError(f"{entry['line']}: {entry['row']} is not a row of the configuration")
        spec = rows[entry["row"]]
        # a figure of the drawn cell belongs to no corner, whatever signoff writes as its place
        if geometry(spec, cells) and entry["corner"] not in corners:
            entry["corner"] = ""
        elif entry["corner"] is None:
            raise CharacteristicsError(f"{entry['line']}: where is not a corner or a sample: {entry['where']!r}")
        elif entry["corner"] and entry["corner"] not in corners:
            raise CharacteristicsError(f"{entry['line']}: unknown corner {entry['corner']}")
        if entry["unit"] != spec.get("unit", ""):
            raise CharacteristicsError(
                f"{entry['line']}: {entry['row']} is in {entry['unit']!r}, "
                f"the configuration says {spec.get('unit', '')!r}")
        place = (entry["row"], entry["where"])
        if place in places and places[place] != entry["folder"]:
            raise CharacteristicsError(
                f"{entry['line']}: {entry['row']} at {entry['where']} is also in {places[place]}")
        places[place] = entry["folder"]
        grouped.setdefault(entry["row"], []).append(entry)

    problems = []
    sections = {True: [], False: []}
    for name, spec in rows.items():
        parameter, conditions = WORDS.get(name, (spec.get("about"), ""))
        if not parameter:
            raise CharacteristicsError(f"row {name}: no words for it and no about")
        unit = UNITS.get(spec.get("unit", ""), spec.get("unit", ""))
        entries = grouped.get(name)
        if not entries:
            problems.append(f"row {name} has no values")
            sections[spec["specification"]].append(
                [f"``{name}``", escape(parameter), escape(join_conditions(conditions, ["not measured in this run"])),
                 "", "", "", escape(unit), escape(limit_words(spec)), "not measured"])
            continue
        figures, notes, measured, counts = characterise(name, spec, entries, corners)
        wanted = wanted_corners(spec, corners)
        if measured != [""]:
            if len(wanted) < len(corners):
                notes.append(join(corner_words(corners[corner]) for corner in wanted) + " only")
            missing = [corner for corner in wanted if corner not in measured]
            if missing:
                problems.append(f"row {name} was not measured at {', '.join(missing)}")
                notes.append(f"not measured at {join(missing)}")
        samples = spec.get("samples")
        if samples and counts != {samples}:
            found = " or ".join(str(count) for count in sorted(counts)) or "no"
            problems.append(f"row {name} has {found} samples a corner, its configuration asks {samples}")
        origin = source(name, spec, entries, benches, cells)
        sections[spec["specification"]].append(
            [f"``{name}``", escape(parameter), escape(join_conditions(conditions, notes)),
             number(figures["min"]), number(figures["typ"]), number(figures["max"]),
             escape(unit), escape(limit_words(spec)), origin])

    if problems and not partial:
        for problem in problems:
            print(f"characteristics: {problem}", file=sys.stderr)
        raise CharacteristicsError(f"{len(problems)} rows are incomplete (--partial writes them as not measured)")

    order = list(corners)
    typical = next((corners[name] for name in order if corners[name]["process"] == "tt"), None)
    files = ", ".join(str(Path(folder) / "values.csv") for folder in spec_folders)
    text = [f".. This table was written by doc/characteristics.py from {one_line(run)} ({files}).", ""]
    sentence = "Minimum and maximum are taken over the corners " + join(corner_words(corners[name]) for name in order)
    if typical:
        text.append(f"Typical values are at {corner_words(typical)}. {sentence}, unless the conditions name fewer.")
    else:
        text.append(f"{sentence}, unless the conditions name fewer.")
    text += [
        "A row measured on mismatch samples gives the worst sample at each corner, or the statistic that its "
        "conditions name. A row measured at one corner other than the typical one is given in the column of its "
        "corner's process, slow as minimum and fast as maximum.",
        "",
    ]
    text += table("Rows of the specification", sections[True])
    if sections[False]:
        text += [""] + table("Own rows", sections[False])
    return "\n".join(text) + "\n", problems


def wanted_corners(spec, corners):
    """Corners that a row is judged at: its own list, else tt for a sampled row and every corner for the rest."""
    wanted = spec.get("corners") or (["tt"] if spec.get("samples") else list(corners))
    unknown = [corner for corner in wanted if corner not in corners]
    if unknown:
        raise CharacteristicsError(f"row {spec['name']}: unknown corners {', '.join(unknown)}")
    return wanted


def join_conditions(conditions, notes):
    return ", ".join(part for part in [conditions] + notes if part)


def one_line(text):
    return " ".join(text.split())


def main(argv=None):
    parser = argparse.ArgumentParser(description="table of electrical characteristics from a signoff spec folder")
    parser.add_argument("spec", nargs="+", help="signoff spec folder, holding values.csv and the runs")
    parser.add_argument("--run", required=True, help="words naming the run, for the first line")
    parser.add_argument("-o", "--output", required=True)
    parser.add_argument("--config", default=str(ROOT / "signoff" / "seigm.toml"))
    parser.add_argument("--root", default=str(ROOT), help="folder that the configuration's includes are relative to")
    parser.add_argument("--partial", action="store_true",
                        help="write rows and corners that the run lacks as not measured, instead of failing")
    args = parser.parse_args(argv)
    try:
        corners, rows, benches, cells = read_config(args.config, Path(args.root))
        values = [entry for folder in args.spec for entry in read_values(Path(folder) / "values.csv")]
        text, problems = render(args.spec, args.run, corners, rows, values, benches, cells, args.partial)
    except CharacteristicsError as error:
        print(f"characteristics: {error}", file=sys.stderr)
        return 1
    for problem in problems:
        print(f"characteristics: {problem}", file=sys.stderr)
    output = Path(args.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    print(f"characteristics: wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
