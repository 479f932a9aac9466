import argparse
import os
import sys
from pathlib import Path

import numpy as np

from measure.table import MeasureError, print_figures, read_table

FULL_CODE = 63
LOW_CODE = 2


def gm_per_code(table):
    """Chord Gm of each code from the differential output current at two input voltages."""
    codes = np.array(table["code"])
    dv = np.array(table["vdp"]) - np.array(table["vdn"])
    if np.any(dv <= 0):
        raise MeasureError("the positive input point must lie above the negative one")
    gm = (np.array(table["idp"]) - np.array(table["idn"])) / dv
    return codes, gm


def deviation_pct(codes, gm, full_code=FULL_CODE):
    """Deviation of Gm from its least-squares line over the given codes, in % of that line at full_code."""
    slope, intercept = np.polyfit(codes, gm, 1)
    full_scale = abs(slope * full_code + intercept)
    if full_scale == 0:
        raise MeasureError("the best-fit line is zero at full scale")
    return 100 * (gm - (slope * codes + intercept)) / full_scale, slope, intercept


def code_linearity(codes, gm, full_code=FULL_CODE, low_code=LOW_CODE):
    codes = np.asarray(codes, dtype=float)
    gm = np.asarray(gm, dtype=float)
    if codes.shape != gm.shape or codes.size < 3:
        raise MeasureError("need at least three codes, each with one Gm")
    if len(set(codes.tolist())) != codes.size:
        raise MeasureError("a code appears twice")
    for code in (full_code, low_code):
        if code not in codes:
            raise MeasureError(f"code {code} is missing")

    deviation, slope, intercept = deviation_pct(codes, gm, full_code)

    gm_full = gm[codes == full_code][0]
    gm_low = gm[codes == low_code][0]
    chord = gm_full - gm_low
    return {
        "dev_pct_fs": np.max(np.abs(deviation)),
        "gm_ratio": gm_full / gm_low if gm_low != 0 else float("inf"),
        "gm_fs_us": gm_full * 1e6,
        "intercept_steps": intercept / slope if slope != 0 else float("inf"),
        "chord_steps": (full_code * gm_low - low_code * gm_full) / chord if chord != 0 else float("inf"),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Gm against code from a gmcode run")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--file", default="gmcode.dat")
    args = parser.parse_args(argv)
    try:
        table = read_table(Path(args.folder) / args.file, ["code", "vdp", "vdn", "idp", "idn"])
        figures = code_linearity(*gm_per_code(table))
    except MeasureError as error:
        print(f"gmcode: {error}", file=sys.stderr)
        return 1
    if figures["gm_fs_us"] < 0:
        print("gmcode: Gm is negative for v(inp) > v(inn): the output directions are swapped")
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
