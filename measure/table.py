import math
import re
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")


class MeasureError(Exception):
    pass


def parse_number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{where} is not a number: {text!r}")
    if not math.isfinite(value):
        raise MeasureError(f"{where} is {text}")
    return value


def read_table(path, columns):
    """Read a whitespace table with a header line, as ngspice's wrdata writes it."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data rows")
    header = lines[0]
    missing = [name for name in columns if name not in header]
    if missing:
        raise MeasureError(f"{path}: missing columns {', '.join(missing)}")
    index = {name: header.index(name) for name in columns}
    data = {name: [] for name in columns}
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(header):
            raise MeasureError(f"{path}:{number}: {len(row)} fields, header has {len(header)}")
        for name in columns:
            data[name].append(parse_number(row[index[name]], f"{path}:{number}: {name}"))
    return data


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def read_figures(path, names):
    """The named figures from the lines 'name = number' of a run's log."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    found = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, text = match.groups()
        value = parse_number(text, f"{path}:{number}: {name}")
        if name in found and found[name] != value:
            raise MeasureError(f"{path}: {name} is printed twice, as {found[name]:g} and {value:g}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{path}: no figure {', '.join(missing)}")
    return found
