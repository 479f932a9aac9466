import math
from pathlib import Path


class MeasureError(Exception):
    pass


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
            try:
                value = float(row[index[name]])
            except ValueError:
                raise MeasureError(f"{path}:{number}: {name} is not a number: {row[index[name]]!r}")
            if not math.isfinite(value):
                raise MeasureError(f"{path}:{number}: {name} is {row[index[name]]}")
            data[name].append(value)
    return data


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
