import argparse
import os
import re
import sys
from pathlib import Path

from measure.table import MeasureError, print_figures

# the nets of the squarers, the output mirrors and the pedestal sinks, a side each
PAIRS = (
    ("sqa", "sqb"),
    ("sum_a", "sum_b"),
    ("copy_a", "copy_b"),
    ("cross_a", "cross_b"),
    ("ped_a", "ped_b"),
    ("ped_source_a", "ped_source_b"),
)

# stack_gate is common to both squarers, so an unequal coupling turns its swing into a difference
SHARED = "stack_gate"
COUPLED = (("sqa", "sqb"), ("sum_a", "sum_b"), ("copy_a", "copy_b"))

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
            "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$")


def spice_number(text, where):
    match = NUMBER.match(text.lower())
    if not match:
        raise MeasureError(f"{where}: {text!r} is not a value")
    mantissa, suffix = match.groups()
    return float(mantissa) * SUFFIXES.get(suffix, 1.0)


def subcircuit(text, cell):
    """The joined element lines of one subcircuit, comments dropped."""
    lines = []
    inside = False
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        tokens = line.split()
        head = tokens[0].lower()
        if head == ".subckt":
            inside = len(tokens) > 1 and tokens[1] == cell
            continue
        if head == ".ends":
            if inside:
                return lines
            continue
        if not inside:
            continue
        if head.startswith("+"):
            if not lines:
                raise MeasureError(f"{cell}: continuation line with nothing before it")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    if inside:
        raise MeasureError(f"{cell}: no .ends")
    raise MeasureError(f"no subcircuit {cell} in the netlist")


def capacitors(lines):
    """Capacitor elements as (node, node, farads)."""
    found = []
    for line in lines:
        tokens = line.split()
        if not tokens[0].lower().startswith("c"):
            continue
        if len(tokens) < 4:
            raise MeasureError(f"capacitor without a value: {line}")
        value = tokens[3].split("=", 1)[-1]
        found.append((tokens[1], tokens[2], spice_number(value, tokens[0])))
    if not found:
        raise MeasureError("no capacitor in the subcircuit")
    return found


def totals(elements):
    total = {}
    for first, second, value in elements:
        if first == second:
            continue
        total[first] = total.get(first, 0.0) + value
        total[second] = total.get(second, 0.0) + value
    return total


def coupling(elements, first, second):
    return sum(value for a, b, value in elements if {a, b} == {first, second})


def difference_pct(first, second):
    """A-to-B difference in percent of the smaller of the two."""
    return 100 * abs(first - second) / min(first, second)


def match(elements, pairs=PAIRS, shared=SHARED, coupled=COUPLED):
    total = totals(elements)
    figures = {}
    worst = None
    for first, second in pairs:
        values = []
        for net in (first, second):
            if total.get(net, 0.0) <= 0:
                raise MeasureError(f"no capacitance on {net}")
            figures[f"cap_{net}_ff"] = total[net] * 1e15
            values.append(total[net])
        spread = difference_pct(*values)
        if worst is None or spread > worst[0]:
            worst = (spread, f"{first}/{second}")
    for first, second in coupled:
        values = []
        for net in (first, second):
            value = coupling(elements, net, shared)
            if value <= 0:
                raise MeasureError(f"no coupling between {net} and {shared}")
            figures[f"cap_{net}_{shared}_ff"] = value * 1e15
            values.append(value)
        spread = difference_pct(*values)
        if spread > worst[0]:
            worst = (spread, f"{first}/{second} to {shared}")
    figures["cap_ab_worst_pct"] = worst[0]
    return figures, worst[1]


def main(argv=None):
    parser = argparse.ArgumentParser(description="extracted capacitance of the A and B nets of the gain cell")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="netlist that the bench simulated (default: SIGNOFF_NETLIST)")
    parser.add_argument("--cell", default="seigm_core")
    args = parser.parse_args(argv)
    try:
        if not args.netlist:
            raise MeasureError("no netlist: give --netlist or set SIGNOFF_NETLIST")
        path = Path(args.netlist)
        if not path.is_file():
            raise MeasureError(f"{path}: no such file")
        figures, where = match(capacitors(subcircuit(path.read_text(errors="replace"), args.cell)))
    except MeasureError as error:
        print(f"capacitance: {error}", file=sys.stderr)
        return 1
    print(f"# cap_ab_worst_pct at {where}")
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
