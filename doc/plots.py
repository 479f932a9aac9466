import argparse
import os
import re
import sys
import tempfile
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import linearity  # noqa: E402
from measure.linearity import FULL_CODE, LOW_CODE, gm_per_code  # noqa: E402
from measure.table import MeasureError, read_table  # noqa: E402

LIMITS = ROOT / "signoff" / "seigm.limits.toml"
LAYER_PROPERTIES = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
PLOTS = ["gm_code", "gm_deviation", "ac", "thd_model", "layout"]
SAMPLE_FOLDER = re.compile(r"_sample_\d+$")
SIZE = (6, 3.5)
DPI = 100
LARGEST_FILE = 150_000
COLOURS = {"tt": "tab:green", "ss_hot": "tab:red", "ss_cold": "tab:blue", "ff_cold": "tab:purple"}
THD_CODES = (8, 32, 63)
THD_AMPLITUDE_MV = 150


class PlotError(Exception):
    pass


def read_limits():
    try:
        return tomllib.loads(LIMITS.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise PlotError(f"{LIMITS}: {error}")


def corner_order():
    return [corner["name"] for corner in read_limits().get("corner", [])]


def row_limit(name, key):
    for spec in read_limits().get("spec", []):
        if spec["name"] == name and key in spec:
            return spec[key]
    raise PlotError(f"{LIMITS}: row {name} has no {key}")


def nominal_runs(spec_folders, bench):
    """Run folders of one bench at each corner without mismatch, from one or more spec folders."""
    runs = {}
    for spec in spec_folders:
        folder = Path(spec) / bench
        if not folder.is_dir():
            continue
        for run in sorted(folder.iterdir()):
            if not run.is_dir() or SAMPLE_FOLDER.search(run.name):
                continue
            if run.name in runs:
                raise PlotError(f"{bench} at {run.name} is in both {runs[run.name]} and {run}")
            runs[run.name] = run
    if not runs:
        searched = ", ".join(str(Path(spec) / bench) for spec in spec_folders)
        raise PlotError(f"no nominal {bench} run in {searched}")
    order = corner_order()
    names = sorted(runs, key=lambda name: (order.index(name) if name in order else len(order), name))
    return {name: runs[name] for name in names}


def read_run_table(run, name, columns):
    try:
        return read_table(run / name, columns)
    except MeasureError as error:
        raise PlotError(str(error))


def colour(corner):
    return COLOURS.get(corner)


# data

def load_gm(spec_folders):
    curves = {}
    for corner, run in nominal_runs(spec_folders, "gmcode").items():
        table = read_run_table(run, "gmcode.dat", ["code", "vdp", "vdn", "idp", "idn"])
        try:
            codes, gm = gm_per_code(table)
        except MeasureError as error:
            raise PlotError(f"{run}: {error}")
        for code in (LOW_CODE, FULL_CODE):
            if code not in codes:
                raise PlotError(f"{run / 'gmcode.dat'}: code {code} is missing")
        curves[corner] = (codes, gm)
    return curves


def deviation_pct(codes, gm):
    """Deviation of Gm from its least-squares line over the codes from LOW_CODE up, in % of the line at FULL_CODE."""
    fitted = codes >= LOW_CODE
    try:
        deviation, _, _ = linearity.deviation_pct(codes[fitted], gm[fitted])
    except MeasureError as error:
        raise PlotError(str(error))
    return codes[fitted], deviation


def load_ac(spec_folders):
    curves = {}
    for corner, run in nominal_runs(spec_folders, "ac").items():
        table = read_run_table(run, "ac.dat", ["frequency", "gm_us"])
        frequency = np.array(table["frequency"])
        gm = np.array(table["gm_us"])
        if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
            raise PlotError(f"{run / 'ac.dat'}: frequency does not increase")
        curves[corner] = (frequency, gm)
    return curves


def bandwidth(frequency, gm):
    """First fall of the response through 3 dB below its first point, interpolated linearly as ngspice's meas does."""
    edge = gm[0] / np.sqrt(2)
    below = np.nonzero(gm < edge)[0]
    if below.size == 0 or below[0] == 0:
        return None
    k = below[0]
    return frequency[k - 1] + (edge - gm[k - 1]) * (frequency[k] - frequency[k - 1]) / (gm[k] - gm[k - 1])


def load_thd(spec_folders):
    curves = {}
    for corner, run in nominal_runs(spec_folders, "model").items():
        table = read_run_table(run, "model_thd.dat", ["code", "amplitude_mv", "thd_db"])
        codes = np.array(table["code"])
        amplitude = np.array(table["amplitude_mv"])
        thd = np.array(table["thd_db"])
        at_peak = amplitude == THD_AMPLITUDE_MV
        if not np.any(at_peak):
            raise PlotError(f"{run / 'model_thd.dat'}: no point at {THD_AMPLITUDE_MV} mV")
        sweeps = {}
        for code in THD_CODES:
            chosen = codes == code
            if np.count_nonzero(chosen) < 2:
                raise PlotError(f"{run / 'model_thd.dat'}: code {code} has no amplitude sweep")
            order = np.argsort(amplitude[chosen])
            sweeps[code] = (amplitude[chosen][order], thd[chosen][order])
        order = np.argsort(codes[at_peak])
        curves[corner] = ((codes[at_peak][order], thd[at_peak][order]), sweeps)
    return curves, row_limit("thd_model", "max")


def read_top(path):
    """Name and box, in um, of the one top cell of a GDS file."""
    import klayout.db

    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file (make layout builds it)")
    layout = klayout.db.Layout()
    layout.read(str(path))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise PlotError(f"{path}: {len(tops)} top cells, expected one")
    return tops[0].name, tops[0].dbbox()


def load_layout(files):
    """Each drawn cell's GDS with its name and box, and the kit's layer properties."""
    if not os.environ.get("PDK_ROOT"):
        raise PlotError("PDK_ROOT is not set, so the kit's layer properties cannot be found")
    properties = Path(os.environ["PDK_ROOT"]) / LAYER_PROPERTIES
    if not properties.is_file():
        raise PlotError(f"{properties}: no such file")
    return properties, [(gds, *read_top(gds)) for gds in map(Path, files)]


# figures

def new_figure(plt, run, columns=1):
    figure, axes = plt.subplots(1, columns, figsize=SIZE, dpi=DPI)
    figure.text(0.01, 0.01, run, fontsize=6, color="0.4", ha="left", va="bottom")
    return figure, axes


def finish(plt, figure, path):
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(figure)
    size = path.stat().st_size
    if size > LARGEST_FILE:
        raise PlotError(f"{path}: {size} bytes, more than {LARGEST_FILE}")


def style(axes, xlabel, ylabel, title):
    axes.set_xlabel(xlabel, fontsize=9)
    axes.set_ylabel(ylabel, fontsize=9)
    axes.set_title(title, fontsize=9)
    axes.tick_params(labelsize=8)
    axes.grid(True, color="0.85", linewidth=0.5)


def draw_gm_code(plt, curves, run, path):
    figure, axes = new_figure(plt, run)
    for corner, (codes, gm) in curves.items():
        axes.plot(codes, gm * 1e6, ".-", markersize=3, linewidth=0.8, color=colour(corner), label=corner)
    axes.set_xlim(0, 64)
    axes.legend(fontsize=8)
    style(axes, "code", "Gm (µS)", "Gm against code, 50 mV DC input")
    finish(plt, figure, path)


def draw_gm_deviation(plt, curves, run, path):
    figure, axes = new_figure(plt, run)
    for corner, (codes, gm) in curves.items():
        fitted, deviation = deviation_pct(codes, gm)
        worst = np.max(np.abs(deviation))
        axes.plot(fitted, deviation, ".-", markersize=3, linewidth=0.8, color=colour(corner),
                  label=f"{corner}, largest {worst:.2f} %")
    axes.axhline(0, color="0.5", linewidth=0.5)
    axes.set_xlim(0, 64)
    axes.legend(fontsize=8)
    style(axes, "code", "deviation (% of full scale)",
          f"Gm deviation from its best-fit line, codes {LOW_CODE} to {FULL_CODE}")
    finish(plt, figure, path)


def draw_ac(plt, curves, run, path):
    figure, axes = new_figure(plt, run)
    for corner, (frequency, gm) in curves.items():
        edge = bandwidth(frequency, gm)
        label = corner if edge is None else f"{corner}, −3 dB at {edge / 1e6:.2f} MHz"
        axes.semilogx(frequency, gm, linewidth=1, color=colour(corner), label=label)
        if edge is not None:
            axes.plot([edge], [gm[0] / np.sqrt(2)], "o", markersize=4, fillstyle="none", color=colour(corner))
    axes.legend(fontsize=8)
    style(axes, "frequency (Hz)", "|Gm| (µS)", f"Output current per input volt, code {FULL_CODE}")
    finish(plt, figure, path)


def draw_thd_model(plt, data, run, path):
    curves, limit = data
    figure, (by_code, by_amplitude) = new_figure(plt, run, columns=2)
    markers = dict(zip(THD_CODES, "os^"))
    for corner, ((codes, thd), sweeps) in curves.items():
        by_code.plot(codes, thd, ".-", markersize=3, linewidth=0.8, color=colour(corner), label=corner)
        for code, (amplitude, sweep) in sweeps.items():
            by_amplitude.plot(amplitude, sweep, "-", marker=markers[code], markersize=3, linewidth=0.8,
                              color=colour(corner))
    by_code.axhline(limit, color="0.4", linewidth=0.8, linestyle="--", label=f"limit {limit:g} dB".replace("-", "−"))
    by_code.set_xlim(0, 64)
    by_code.legend(fontsize=7)

    # corners are told apart by colour in the left legend, codes by marker here
    for code in THD_CODES:
        by_amplitude.plot([], [], "-", marker=markers[code], markersize=3, linewidth=0.8, color="0.3",
                          label=f"code {code}")
    by_amplitude.legend(fontsize=7)
    style(by_code, "code", "THD (dB)", f"Model THD at {THD_AMPLITUDE_MV} mV peak")
    style(by_amplitude, "input amplitude (mV peak)", "THD (dB)", "Model THD against amplitude")
    finish(plt, figure, path)


def render(gds, properties, box, folder):
    """The cell as the kit's layer colours show it, 3 pixels a micrometre, with a 2 um margin."""
    import klayout.lay

    view = klayout.lay.LayoutView()
    for key, value in (("background-color", "#ffffff"), ("text-visible", "false"), ("grid-visible", "false"),
                       ("grid-show-ruler", "false"), ("cell-box-visible", "false")):
        view.set_config(key, value)
    view.load_layout(str(gds))
    view.load_layer_props(str(properties))
    view.max_hier()
    frame = box.enlarged(2, 2)
    picture = Path(folder) / f"{Path(gds).stem}.png"
    view.save_image_with_options(str(picture), round(frame.width() * 3), round(frame.height() * 3), 0, 2, 0,
                                 frame, False)
    return frame, picture


def draw_layout(plt, layout, run, path):
    properties, cells = layout
    widths = [box.width() + 4 for _, _, box in cells]
    figure, axes = plt.subplots(1, len(cells), figsize=SIZE, dpi=DPI, sharey=True, squeeze=False,
                                gridspec_kw={"width_ratios": widths})
    figure.text(0.01, 0.01, run, fontsize=6, color="0.4", ha="left", va="bottom")
    top = max(box.height() for _, _, box in cells) + 4
    with tempfile.TemporaryDirectory() as folder:
        for axis, (gds, name, box) in zip(axes[0], cells):
            frame, picture = render(gds, properties, box, folder)
            # every cell is moved to its own origin, so that one scale serves all
            axis.imshow(plt.imread(picture), extent=(0, frame.width(), 0, frame.height()),
                        interpolation="antialiased")
            axis.set_xlim(0, frame.width())
            axis.set_ylim(0, top)
            style(axis, "µm", "µm" if axis is axes[0][0] else "", f"{name}\n{box.width():.0f} × {box.height():.0f} µm")
            axis.grid(False)
    finish(plt, figure, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet curves from signoff spec folders")
    parser.add_argument("spec", nargs="+", help="signoff spec folder, with BENCH/CORNER run folders")
    parser.add_argument("--gds", nargs="+", default=["build/gds/seigm_core.gds"], help="the drawn cells, in order")
    parser.add_argument("--out", required=True, help="folder for the PNG files")
    parser.add_argument("--run", required=True, help="words naming the run, printed on every figure")
    parser.add_argument("--only", help=f"comma-separated plots, from {','.join(PLOTS)}")
    args = parser.parse_args(argv)

    chosen = PLOTS if args.only is None else [name.strip() for name in args.only.split(",") if name.strip()]
    unknown = [name for name in chosen if name not in PLOTS]
    if unknown or not chosen:
        parser.error(f"--only takes names from {','.join(PLOTS)}")

    # every input is read before the first file is written
    loaders = {
        "gm_code": lambda: load_gm(args.spec),
        "gm_deviation": lambda: load_gm(args.spec),
        "ac": lambda: load_ac(args.spec),
        "thd_model": lambda: load_thd(args.spec),
        "layout": lambda: load_layout(args.gds),
    }
    drawers = {
        "gm_code": draw_gm_code,
        "gm_deviation": draw_gm_deviation,
        "ac": draw_ac,
        "thd_model": draw_thd_model,
        "layout": draw_layout,
    }
    for spec in args.spec:
        if not Path(spec).is_dir():
            print(f"plots: {spec}: no such folder", file=sys.stderr)
            return 1
    try:
        data = {name: loaders[name]() for name in chosen}
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1

    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        for name in chosen:
            path = out / f"{name}.png"
            drawers[name](plt, data[name], args.run, path)
            print(f"plots: wrote {path}")
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
