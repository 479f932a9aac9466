import argparse
import os
import sys
from pathlib import Path

from measure.table import MeasureError, print_figures

FALLBACK = "Transient op started"


def fallbacks_after(text, marker):
    """Operating points that ngspice only found by its transient fallback, after the line that holds marker."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if marker in line]
    if not starts:
        raise MeasureError(f"no line with {marker!r} in the log")
    if len(starts) > 1:
        raise MeasureError(f"{marker!r} appears {len(starts)} times in the log")
    return sum(FALLBACK in line for line in lines[starts[0] + 1:])


def main(argv=None):
    parser = argparse.ArgumentParser(description="count transient fallbacks of the operating point in an ngspice log")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--log", default="run.log")
    parser.add_argument("--after", required=True, help="text of the line that the deck echoes before the analyses")
    parser.add_argument("--label", default="op_fallbacks")
    args = parser.parse_args(argv)
    path = Path(args.folder) / args.log
    try:
        if not path.is_file():
            raise MeasureError(f"{path}: no such file")
        count = fallbacks_after(path.read_text(errors="replace"), args.after)
    except MeasureError as error:
        print(f"oplog: {error}", file=sys.stderr)
        return 1
    print_figures({args.label: count})
    return 0


if __name__ == "__main__":
    sys.exit(main())
