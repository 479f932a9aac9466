import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure.linearity import code_linearity, gm_per_code
from measure.spectrum import harmonic_amplitudes, thd_db
from measure.table import MeasureError, print_figures, read_figures, read_table
from model.params import CORE, DAC, PAIR, model_parameters, write_header

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = {"pair": PAIR, "dac": DAC, "core": CORE}
CHANNEL = ["gm8_us", "gm32_us", "gm63_us"]
COMPARED = (8, 32, 63)
F0 = 10e3
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
ERROR = re.compile(r"^\s*error\b", re.IGNORECASE)
PATH = re.compile(r"\b(x\w+(?:\.\w+)+)", re.IGNORECASE)


class BenchError(Exception):
    pass


def cells_in(netlist):
    return {match.group(1) for line in Path(netlist).read_text().splitlines() if (match := SUBCKT.match(line))}


def expand(path, cells):
    """A deck's lines with the project's includes inlined and the given cells' own files left out."""
    lines = []
    for line in Path(path).read_text().splitlines():
        match = INCLUDE.match(line)
        if not match:
            lines.append(line)
            continue
        target = Path(match.group(1))
        if target.parts[0] == "cells" and target.stem in cells:
            continue
        lines.extend(expand(ROOT / target, cells))
    return lines


def hierarchy(lines):
    """Each subcircuit's instances and the subcircuit each one calls; the deck's own under the key None."""
    instances = {None: {}}
    current = None
    for line in lines:
        tokens = line.split()
        if not tokens:
            continue
        head = tokens[0].lower()
        if head == ".subckt" and len(tokens) > 1:
            current = tokens[1].lower()
            instances[current] = {}
        elif head == ".ends":
            current = None
        elif head.startswith("x"):
            called = [token for token in tokens[1:] if "=" not in token]
            if called:
                instances.setdefault(current, {})[head] = called[-1].lower()
    return instances


def flatten_paths(lines, netlist_lines):
    """Probe paths into a drawn cell, whose extracted netlist is flat, rewritten as signoff writes them.

    A path runs down the hierarchy as long as each name is an instance; the rest below a flat cell is one
    net name joined by underscores, as x1/n becomes x1_n in the extraction.
    """
    instances = hierarchy(netlist_lines)
    instances[None] = hierarchy(lines)[None]

    def flatten(match):
        parts = match.group(1).split(".")
        cell = instances[None].get(parts[0].lower())
        if cell is None:
            return match.group(1)
        index = 1
        while index < len(parts) - 1 and parts[index].lower() in instances.get(cell, {}):
            cell = instances[cell][parts[index].lower()]
            index += 1
        if cell not in instances or len(parts) - index < 2:
            return match.group(1)
        return ".".join(parts[:index] + ["_".join(parts[index:])])

    return [PATH.sub(flatten, line) if not line.lstrip().lower().startswith("x") else line for line in lines]


def compose(deck, header, netlist, out):
    """Write a deck as signoff would: title, corner header, cells, then the bench's own lines."""
    lines = expand(ROOT / deck, cells_in(netlist))
    lines = flatten_paths(lines, Path(netlist).read_text().splitlines())
    text = [lines[0], f".include {header}", f".include {netlist}"] + lines[1:]
    Path(out).write_text("\n".join(text) + "\n")


def simulate(name, deck, folder):
    """Run one deck in its own folder; any ngspice error fails the bench."""
    run = Path(folder) / name
    run.mkdir(parents=True, exist_ok=True)
    compose(deck, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], run / "run.sp")
    # ngspice's notes go to stderr unbuffered and would break the printed figures' lines, so the two stay apart
    log = run / "run.log"
    notes = run / "run.err"
    with open(log, "w") as output, open(notes, "w") as errors:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run, stdout=output, stderr=errors)
    text = log.read_text(errors="replace") + notes.read_text(errors="replace")
    failures = [line for line in text.splitlines() if ERROR.match(line)]
    if result.returncode != 0 or failures:
        detail = failures[0] if failures else f"exit {result.returncode}"
        raise BenchError(f"{deck}: ngspice failed ({detail}), see {log} and {notes}")
    return log


def run_model(parameters, folder, source):
    """Build and run the Verilator model with these parameters; its Gm in uS by code."""
    folder = Path(folder)
    write_header(parameters, folder / "seigm_params.svh", source)
    build_model(folder)
    codes, gm = gm_per_code(read_table(folder / "model_gm_raw.dat", ["code", "vdp", "vdn", "idp", "idn"]))
    return dict(zip(codes.astype(int).tolist(), (gm * 1e6).tolist()))


def build_model(folder):
    command = [
        "verilator", "--binary", "--timing", "-Wall", "-Wno-DECLFILENAME",
        "--top-module", "seigm_tb", "-Mdir", "obj", f"-I{folder}",
        str(ROOT / "model/seigm.sv"), str(ROOT / "model/seigm_tb.sv"),
    ]
    with open(Path(folder) / "model.log", "w") as handle:
        for step in (command, ["obj/Vseigm_tb"]):
            result = subprocess.run(step, cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
            if result.returncode != 0:
                raise BenchError(f"{step[0]} failed (exit {result.returncode}), see {folder}/model.log")


def thd_table(folder):
    """THD of every recorded sine, by code and amplitude."""
    points = read_table(Path(folder) / "model_points.dat", ["point", "code", "amplitude_mv"])
    wave = read_table(Path(folder) / "model_wave.dat", ["point", "time", "id"])
    index = np.array(wave["point"])
    time = np.array(wave["time"])
    current = np.array(wave["id"])
    rows = []
    for point, code, amplitude in zip(points["point"], points["code"], points["amplitude_mv"]):
        chosen = index == point
        if not np.any(chosen):
            raise MeasureError(f"point {point:g} has no samples")
        amplitudes = harmonic_amplitudes(time[chosen], current[chosen], F0, time[chosen][0], 1)
        rows.append((int(code), amplitude, thd_db(amplitudes)))
    return rows


def agreement(model_gm, channel):
    """Largest error of the model's Gm against the transistors' at the compared codes, in percent."""
    errors = []
    for code in COMPARED:
        reference = channel[f"gm{code}_us"]
        if reference <= 0:
            raise BenchError(f"the transistors' Gm at code {code} is {reference:g} uS, not positive")
        errors.append(abs(model_gm[code] / reference - 1) * 100)
    return max(errors)


def run(folder):
    folder = Path(folder)
    logs = {name: simulate(name, f"benches/{name}.sp", folder) for name in BLOCKS}
    channel = read_figures(simulate("chord", "benches/chord.sp", folder), CHANNEL)

    figures = {name: read_figures(log, BLOCKS[name]) for name, log in logs.items()}
    parameters = model_parameters(figures["pair"], figures["dac"], figures["core"])
    corner = os.environ.get("SIGNOFF_CORNER", "this corner")
    model_gm = run_model(parameters, folder, f"the pair, DAC and core benches at {corner}")
    with open(folder / "model_gm.dat", "w") as handle:
        handle.write("code gm_us\n")
        handle.writelines(f"{code} {value:.6g}\n" for code, value in model_gm.items())
    codes = list(range(2, 64))
    linearity = code_linearity(codes, [model_gm[code] for code in codes])

    thd = thd_table(folder)
    with open(folder / "model_thd.dat", "w") as handle:
        handle.write("code amplitude_mv thd_db\n")
        handle.writelines(f"{code} {amplitude:g} {value:.4f}\n" for code, amplitude, value in thd)
    full = {code: value for code, amplitude, value in thd if amplitude == 150}
    if sorted(full) != list(range(64)):
        raise BenchError(f"THD at 150 mV was taken at {len(full)} codes, not at each of the 64")

    result = {
        "gm_err_pct": agreement(model_gm, channel),
        "thd150_db": max(full.values()),
        "dev_pct_fs": linearity["dev_pct_fs"],
        "gm_ratio": linearity["gm_ratio"],
        "g0_steps": linearity["chord_steps"],
        "pole_mhz": parameters["POLE_HZ"] / 1e6,
    }
    for code in COMPARED:
        result[f"gm{code}_us"] = model_gm[code]
        result[f"transistor_gm{code}_us"] = channel[f"gm{code}_us"]
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="seigm model from block benches, against the channel's transistors")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    if not args.folder or "SIGNOFF_HEADER" not in os.environ or "SIGNOFF_NETLIST" not in os.environ:
        print("model: run as a signoff command bench (SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST)", file=sys.stderr)
        return 1
    try:
        result = run(args.folder)
    except (BenchError, MeasureError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
