import argparse
import os
import sys
from pathlib import Path

import numpy as np

from measure.table import MeasureError, print_figures, read_table

SAMPLES_PER_PERIOD = 512


def harmonic_amplitudes(time, value, f0, start, periods, count=10):
    """Peak amplitudes of harmonics 1 to count over whole periods from start."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if periods < 1 or int(periods) != periods:
        raise MeasureError("the window must hold a whole number of periods")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")
    stop = start + periods / f0
    if start < time[0] or stop > time[-1] * (1 + 1e-9):
        raise MeasureError(f"window {start:g} s to {stop:g} s lies outside the record")

    points = int(periods) * SAMPLES_PER_PERIOD
    grid = start + np.arange(points) / (SAMPLES_PER_PERIOD * f0)
    samples = np.interp(grid, time, value)
    spectrum = np.fft.rfft(samples) * 2 / points
    bins = int(periods) * np.arange(1, count + 1)
    return np.abs(spectrum[bins])


def thd_db(amplitudes):
    fundamental = amplitudes[0]
    if fundamental <= 0:
        raise MeasureError("no fundamental")
    return 20 * np.log10(np.sqrt(np.sum(amplitudes[1:] ** 2)) / fundamental)


def last_periods_start(time, f0, periods):
    return time[-1] - periods / f0


def main(argv=None):
    parser = argparse.ArgumentParser(description="THD of the output current over the last whole periods")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--file", default="thd.dat")
    parser.add_argument("--f0", type=float, default=10e3)
    parser.add_argument("--periods", type=int, default=1)
    args = parser.parse_args(argv)
    try:
        table = read_table(Path(args.folder) / args.file, ["time", "id"])
        time = np.array(table["time"])
        start = last_periods_start(time, args.f0, args.periods)
        amplitudes = harmonic_amplitudes(time, table["id"], args.f0, start, args.periods)
        figures = {"thd_db": thd_db(amplitudes), "fund_ua": amplitudes[0] * 1e6}
    except MeasureError as error:
        print(f"thd: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
