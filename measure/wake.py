import argparse
import os
import sys
from pathlib import Path

import numpy as np

from measure.table import MeasureError, print_figures, read_table


def wake_figures(time, value, edge, final_window, tolerance=0.01):
    """Settling time after the enable edge and the largest excursion against the final polarity.

    The final value is the mean over the last final_window of the record. The settling time is the last
    moment the output lies outside tolerance of it, counted from the edge.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")
    if not time[0] <= edge < time[-1] - final_window:
        raise MeasureError(f"edge at {edge:g} s leaves no final window in a record from {time[0]:g} s to {time[-1]:g} s")
    final = value[time >= time[-1] - final_window].mean()
    if final == 0:
        raise MeasureError("no output after enable")
    after = time >= edge
    outside = after & (np.abs(value - final) > tolerance * abs(final))
    settle = time[outside][-1] - edge if outside.any() else 0.0
    if edge + settle >= time[-1] - final_window:
        raise MeasureError("the output has not settled before the final window")
    wrong = max(0.0, -float(np.min(value[after] * np.sign(final))))
    return {
        "wake_settle_us": settle * 1e6,
        "wake_wrong_ua": wrong * 1e6,
        "wake_wrong_pct": 100 * wrong / abs(final),
        "wake_final_ua": final * 1e6,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="settling and wrong-polarity excursion of the output after enable")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--file", default="wake.dat")
    parser.add_argument("--edge", type=float, default=1e-6, help="time of the enable edge, s")
    parser.add_argument("--final", type=float, default=1e-6, help="length of the window that sets the final value, s")
    args = parser.parse_args(argv)
    try:
        table = read_table(Path(args.folder) / args.file, ["time", "id"])
        figures = wake_figures(table["time"], table["id"], args.edge, args.final)
    except MeasureError as error:
        print(f"wake: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
