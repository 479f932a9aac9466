import argparse
import json
import math
import sys
from pathlib import Path

from measure.table import MeasureError, read_figures

PAIR = ["gm1_us", "lin150_pct", "icommon_ua", "pole_mhz"]
DAC = [f"{name}_ua" for name in ("ic", "icb")] + [f"ix{side}{1 << bit}_ua" for side in "ab" for bit in range(6)]
CORE = ["ac8", "ac32", "ac63", "lin_fs_pct", "im_chord_ua", "im_peak_ua", "unit_ua", "ic_ua", "pole_mhz"]

# the pair bench takes its chords at 50 and 150 mV of differential input
CHORD_V = 0.050
PEAK_V = 0.150


class ParameterError(MeasureError):
    pass


def cubic_from_chords(chord_small, chord_large, small, large):
    """g and a of i = g*(v - a*v^3) from its chords at amplitudes small and large."""
    ratio = chord_large / chord_small
    a = (1 - ratio) / (large**2 - ratio * small**2)
    return chord_small / (1 - a * small**2), a


def single_pole(first, second):
    """The -3 dB frequency of two real poles in cascade."""
    total = first**2 + second**2
    return math.sqrt((-total + math.sqrt(total**2 + 4 * first**2 * second**2)) / 2)


def model_parameters(pair, dac, core):
    if pair["gm1_us"] <= 0:
        raise ParameterError(f"gm1_us is {pair['gm1_us']:g}, not positive")
    if core["ac63"] <= core["ac8"]:
        raise ParameterError("the core's gain at code 63 is not above that at code 8")
    if pair["pole_mhz"] <= 0 or core["pole_mhz"] <= 0:
        raise ParameterError("a block pole is not positive")

    # input pair: im = gm1*(v - a*v^3)
    pair_chord = pair["gm1_us"] * 1e-6
    gm1, pair_cubic = cubic_from_chords(pair_chord, pair_chord * (1 - pair["lin150_pct"] / 100), CHORD_V, PEAK_V)

    # core: gain = k*(code + g0)*(1 - b*im^2), in im of amperes
    chord_im = core["im_chord_ua"] * 1e-6
    peak_im = core["im_peak_ua"] * 1e-6
    loss = core["lin_fs_pct"] / 100
    core_cubic = loss / (peak_im**2 - (1 - loss) * chord_im**2)
    compression = 1 - core_cubic * chord_im**2
    gain8 = core["ac8"] / compression
    gain32 = core["ac32"] / compression
    gain63 = core["ac63"] / compression
    step = (gain63 - gain8) / 55
    intercept = gain8 / step - 8

    # bow: a parabola in IX through zero at codes 8 and 63 that meets the core's gain at code 32
    bow = -(gain32 / step - 32 - intercept) * 63 / ((32 - 8) * (63 - 32))

    # KT per ampere of IX - IC, and the core's own code-independent current, stand-in IC removed
    unit = core["unit_ua"] * 1e-6
    kt = step / unit
    core_current = intercept * unit + core["ic_ua"] * 1e-6

    # DAC: bit weights and IC, from the output current at code 0 and at each single bit, both sides averaged
    ic = (dac["ic_ua"] + dac["icb_ua"]) / 2 * 1e-6
    weights = [(dac[f"ixa{1 << bit}_ua"] + dac[f"ixb{1 << bit}_ua"]) / 2 * 1e-6 + ic for bit in range(6)]

    # the pair's common current at the loop's code-0 level adds to IX
    i0 = core_current + pair["icommon_ua"] * 1e-6
    return {
        "GM1": gm1,
        "KT": kt,
        "BIT_WEIGHT": weights,
        "IC": ic,
        "I0": i0,
        "BOW": bow,
        "CUBIC": pair_cubic + core_cubic * gm1**2,
        "POLE_HZ": single_pole(pair["pole_mhz"], core["pole_mhz"]) * 1e6,
        "pair_cubic": pair_cubic,
        "core_cubic": core_cubic * gm1**2,
        "core_g0_steps": intercept,
        "pair_g0_steps": pair["icommon_ua"] * 1e-6 / weights[0],
    }


UNITS = {"GM1": "S", "KT": "1/A", "BIT_WEIGHT": "A", "IC": "A", "I0": "A", "BOW": "1", "CUBIC": "1/V^2", "POLE_HZ": "Hz"}


def write_header(parameters, path, source):
    lines = [f"// written by model/params.py from {source}"]
    for name, unit in UNITS.items():
        value = parameters[name]
        if isinstance(value, list):
            text = "'{" + ", ".join(f"{item:.9e}" for item in value) + "}"
            lines.append(f"localparam real {name} [6] = {text};  // {unit}, bit 0 first")
        else:
            lines.append(f"localparam real {name} = {value:.9e};  // {unit}")
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="seigm model parameters from the pair, DAC and core bench logs")
    parser.add_argument("--pair", required=True)
    parser.add_argument("--dac", required=True)
    parser.add_argument("--core", required=True)
    parser.add_argument("--source", default="the block benches")
    parser.add_argument("-o", "--out", required=True, help="folder for seigm_params.svh and params.json")
    args = parser.parse_args(argv)
    try:
        parameters = model_parameters(
            read_figures(args.pair, PAIR), read_figures(args.dac, DAC), read_figures(args.core, CORE)
        )
    except MeasureError as error:
        print(f"model parameters: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    write_header(parameters, out / "seigm_params.svh", args.source)
    (out / "params.json").write_text(json.dumps(parameters, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
