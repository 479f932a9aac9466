import argparse
import csv
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import table  # noqa: E402
from measure.table import MeasureError, read_figures  # noqa: E402

CORNER = "ss_hot"
SAMPLES = 5
COLUMNS = ["row", "where", "value", "unit", "netlist"]
SAMPLE_FOLDER = re.compile(rf"^{CORNER}_sample_(\d+)$")
SAMPLE_WHERE = re.compile(rf"^{CORNER} sample (\d+)$")
HEADER = ["Share", "Plan (% FS)", "Measured (% FS)", "Bench", "Corner"]


class BudgetError(Exception):
    pass


def parse_number(text, where):
    try:
        return table.parse_number(text, where)
    except MeasureError as error:
        raise BudgetError(str(error))


def read_figure(path, name):
    try:
        return read_figures(path, [name])[name]
    except MeasureError as error:
        raise BudgetError(str(error))


def check_numbering(found, samples, where):
    expected = list(range(1, samples + 1))
    if sorted(found) != expected:
        listed = ", ".join(str(number) for number in sorted(found)) or "none"
        raise BudgetError(f"{where}: samples {listed} found, 1 to {samples} expected")


def worst(values):
    """Sample number and value of the largest deviation."""
    number = max(values, key=lambda key: values[key])
    return number, values[number]


def worst_sample_run(bench_folder, name, samples):
    bench_folder = Path(bench_folder)
    if not bench_folder.is_dir():
        raise BudgetError(f"{bench_folder}: no such folder")
    folders = {}
    for folder in bench_folder.iterdir():
        match = SAMPLE_FOLDER.match(folder.name)
        if match and folder.is_dir():
            folders[int(match.group(1))] = folder
    check_numbering(folders, samples, bench_folder)
    return worst({number: read_figure(folder / "run.log", name) for number, folder in folders.items()})


def read_values(path):
    path = Path(path)
    if not path.is_file():
        raise BudgetError(f"{path}: no such file")
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != COLUMNS:
        raise BudgetError(f"{path}: the header must be {','.join(COLUMNS)}")
    entries = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(COLUMNS):
            raise BudgetError(f"{path}:{number}: {len(fields)} fields, {len(COLUMNS)} expected")
        entries.append((number, dict(zip(COLUMNS, fields))))
    return entries


def worst_sample_row(path, row, unit, samples):
    values = {}
    for number, entry in read_values(path):
        if entry["row"] != row:
            continue
        match = SAMPLE_WHERE.match(entry["where"])
        if not match:
            continue
        sample = int(match.group(1))
        if sample in values:
            raise BudgetError(f"{path}:{number}: {row} has sample {sample} twice")
        if entry["unit"] != unit:
            raise BudgetError(f"{path}:{number}: {row} is in {entry['unit']!r}, {unit!r} expected")
        values[sample] = parse_number(entry["value"], f"{path}:{number}: {row}")
    check_numbering(values, samples, f"{path}: row {row} at {CORNER}")
    return worst(values)


def gather(spec_folder, gmcode_folder=None, samples=SAMPLES):
    """Rows of the budget table: share, plan, measured value, bench and corner."""
    if samples < 1:
        raise BudgetError("at least one mismatch sample is needed")
    spec_folder = Path(spec_folder)
    if not spec_folder.is_dir():
        raise BudgetError(f"{spec_folder}: no such folder")
    if gmcode_folder is None:
        if not (spec_folder / "gmcode").is_dir():
            raise BudgetError(f"{spec_folder}: no gmcode runs, so name the folder that has them with --gmcode")
        gmcode_folder = spec_folder
    gmcode_folder = Path(gmcode_folder)

    def log(bench, name):
        return read_figure(spec_folder / bench / CORNER / "run.log", name)

    pair = log("pair", "code_bow_pct")
    squarer = log("core", "squarer_bow_pct")
    mirror = log("core", "mirror_bow_pct")
    bow = log("core", "bow_pct")
    dac = log("dac", "inl_pct_fs")
    dac_sample, dac_worst = worst_sample_run(spec_folder / "dac", "inl_pct_fs", samples)
    channel = read_figure(gmcode_folder / "gmcode" / CORNER / "post.log", "dev_pct_fs")
    channel_sample, channel_worst = worst_sample_row(gmcode_folder / "values.csv", "linearity", "% FS", samples)

    return [
        ("Input pair", "0.2", pair, "pair", CORNER),
        ("Squarers", "part of 1.0", squarer, "core", CORNER),
        ("Output mirrors", "part of 1.0", mirror, "core", CORNER),
        ("Squarers and mirrors together", "1.0", bow, "core", CORNER),
        ("DAC, nominal", "part of 0.5", dac, "dac", CORNER),
        (f"DAC, worst of {samples} mismatch samples", "0.5", dac_worst, "dac", f"{CORNER}, sample {dac_sample}"),
        ("Sum of the shares", "1.7", pair + bow + dac_worst, "pair, core, dac", CORNER),
        ("Whole channel, nominal", "2.0", channel, "gmcode", CORNER),
        (f"Whole channel, worst of {samples} mismatch samples", "2.0", channel_worst, "gmcode",
         f"{CORNER}, sample {channel_sample}"),
    ]


def number(value):
    if abs(value) < 0.01:
        return f"{value:.2g}"
    return f"{value:.3f}"


def render(rows, run):
    if not run.strip() or "\n" in run:
        raise BudgetError("the run must be named on one line")
    lines = [
        f".. Written by doc/budget.py from {run.strip()}.",
        "",
        ".. list-table:: Error budget of the linearity row, codes 2 to 63 at 50 mV DC",
        "   :header-rows: 1",
        "",
    ]
    table = [HEADER] + [[share, plan, number(value), bench, corner] for share, plan, value, bench, corner in rows]
    for cells in table:
        lines.append(f"   * - {cells[0]}")
        lines.extend(f"     - {cell}" for cell in cells[1:])
    lines += [
        "",
        "Each share is the deviation that its block alone puts on an otherwise ideal code law. The sum adds the",
        "pair, the squarers and mirrors together, and the worst DAC sample. The pair and core shares are taken",
        "without mismatch, so a mismatch sample of the whole channel can lie above the sum, and bows that peak at",
        "different codes can partly cancel below it.",
    ]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Error budget of the linearity row from a signoff spec folder")
    parser.add_argument("spec_folder", help="spec folder of a whole signoff run or of signoff sim")
    parser.add_argument("--gmcode", help="spec folder of the gmcode runs, when spec_folder has none")
    parser.add_argument("--run", required=True, help="words naming the run, for the file's first line")
    parser.add_argument("--samples", type=int, default=SAMPLES, help="mismatch samples of the dac and linearity rows")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)
    try:
        text = render(gather(args.spec_folder, args.gmcode, args.samples), args.run)
    except BudgetError as error:
        print(f"budget: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(text)
    print(f"budget: wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
