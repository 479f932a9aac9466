import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.table import MeasureError, read_figures, read_table  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
PARAMETER = re.compile(r"^localparam real (\w+)(?: \[6\])? = (.+?);")

# name, words, unit, scale from the header's SI value
PARAMETERS = [
    ("GM1", "GM1, pair transconductance", "µS", 1e6),
    ("KT", "KT, core gain per IX", "1/mA", 1e-3),
    ("IC", "IC, tracking current", "µA", 1e6),
    ("I0", "I0, code-independent current", "nA", 1e9),
    ("BOW", "B, bow", "1", 1),
    ("CUBIC", "a3, cubic term", "1/V²", 1),
    ("POLE_HZ", "fp, pole", "MHz", 1e-6),
]
WEIGHTS = [("BIT_WEIGHT", 0, "W0, weight of the LSB (IU)", "µA", 1e6), ("BIT_WEIGHT", 5, "W5, weight of the MSB", "µA", 1e6)]
FIGURES = [
    ("gm_err_pct", "Gm error against the transistors, codes 8, 32, 63", "%"),
    ("thd150_db", "THD at 150 mV peak, worst of 64 codes", "dB"),
    ("dev_pct_fs", "deviation from the best-fit line, codes 2 to 63", "% FS"),
    ("gm_ratio", "Gm(63)/Gm(2)", ""),
    ("g0_steps", "chord intercept through codes 2 and 63", "steps"),
]


class TableError(Exception):
    pass


def read_header(path):
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    values = {}
    for line in path.read_text().splitlines():
        match = PARAMETER.match(line)
        if not match:
            continue
        text = match.group(2).strip("'{}")
        try:
            numbers = [float(item) for item in text.split(",")]
        except ValueError:
            raise TableError(f"{path}: {match.group(1)} is not a number: {text!r}")
        values[match.group(1)] = numbers if len(numbers) > 1 else numbers[0]
    missing = [name for name, *_ in PARAMETERS + WEIGHTS if name not in values]
    if missing:
        raise TableError(f"{path}: no {', '.join(missing)}")
    return values


def table(spec, run):
    headers, logs, gains = {}, {}, {}
    for corner in CORNERS:
        folder = Path(spec) / "model" / corner
        headers[corner] = read_header(folder / "seigm_params.svh")
        try:
            logs[corner] = read_figures(folder / "command.log", [name for name, *_ in FIGURES])
            table = read_table(folder / "model_gm.dat", ["code", "gm_us"])
        except MeasureError as error:
            raise TableError(str(error))
        gains[corner] = dict(zip((int(code) for code in table["code"]), table["gm_us"]))
        if sorted(gains[corner]) != list(range(64)):
            raise TableError(f"{folder / 'model_gm.dat'}: not one Gm for each of the 64 codes")

    lines = [
        f".. written by doc/model_table.py from the model bench of {run}",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Quantity",
        "     - Unit",
    ] + [f"     - {corner}" for corner in CORNERS]

    def row(words, unit, values, digits):
        lines.append(f"   * - {words}")
        lines.append(f"     - {unit}".rstrip())
        lines.extend(f"     - {value:.{digits}g}" for value in values)

    for name, words, unit, scale in PARAMETERS:
        row(words, unit, [headers[corner][name] * scale for corner in CORNERS], 4)
    for name, bit, words, unit, scale in WEIGHTS:
        row(words, unit, [headers[corner][name][bit] * scale for corner in CORNERS], 4)
    for code in (0, 63):
        row(f"Gm at code {code} (model)", "µS", [gains[corner][code] for corner in CORNERS], 4)
    for name, words, unit in FIGURES:
        row(f"{words} (model)", unit, [logs[corner][name] for corner in CORNERS], 3)
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="the model's parameters and figures at each corner of a run")
    parser.add_argument("spec", help="signoff spec folder holding model/CORNER/")
    parser.add_argument("--run", required=True, help="words naming the run")
    parser.add_argument("-o", "--out", required=True)
    args = parser.parse_args(argv)
    try:
        text = table(args.spec, args.run)
    except TableError as error:
        print(f"model table: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
