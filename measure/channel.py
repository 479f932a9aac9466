import argparse
import os
import sys
from pathlib import Path

from measure.spectrum import harmonic_amplitudes
from measure.table import MeasureError, print_figures, read_table

FULL_CODE = 63


def tracking_error(amplitude_by_code, full_code=FULL_CODE):
    """Largest abs(A(c)/A(full) - c/full) over the lower codes, in percent of full scale."""
    if full_code not in amplitude_by_code:
        raise MeasureError(f"no window at code {full_code}")
    full = amplitude_by_code[full_code]
    if full <= 0:
        raise MeasureError(f"no output at code {full_code}")
    lower = {code: value for code, value in amplitude_by_code.items() if code != full_code}
    if not lower:
        raise MeasureError("no window below full scale")
    errors = {code: 100 * abs(value / full - code / full_code) for code, value in lower.items()}
    worst = max(errors, key=errors.get)
    return errors[worst], worst


def main(argv=None):
    parser = argparse.ArgumentParser(description="output amplitude against code in a channel run")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--file", default="channel.dat")
    parser.add_argument("--windows", default="windows.dat")
    parser.add_argument("--f0", type=float, default=10e3)
    parser.add_argument("--periods", type=int, default=1)
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    try:
        record = read_table(folder / args.file, ["time", "id"])
        windows = read_table(folder / args.windows, ["code", "start"])
        amplitudes = {}
        for code, start in zip(windows["code"], windows["start"]):
            if int(code) in amplitudes:
                raise MeasureError(f"two windows at code {int(code)}")
            amplitudes[int(code)] = harmonic_amplitudes(
                record["time"], record["id"], args.f0, start, args.periods, count=1)[0]
        error, worst = tracking_error(amplitudes)
    except MeasureError as failure:
        print(f"channel: {failure}", file=sys.stderr)
        return 1
    figures = {f"amp{code}_ua": value * 1e6 for code, value in sorted(amplitudes.items(), reverse=True)}
    figures["track_err_fs"] = error
    figures["track_worst_code"] = worst
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
