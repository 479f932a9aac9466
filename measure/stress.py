import argparse
import os
import sys
from pathlib import Path

from measure.table import MeasureError, print_figures

PARAMETERS = ("vds", "vdss", "vgs")
OPTIONAL = ("vsb", "l")
UNKNOWN = "?????????"
ON_VGS = 0.3
# a converged operating point holds a node only to about reltol times the supply (3e-5 of 3.6 V in the
# channel bench), so a figure against the supply is rounded to 0.1 mV
RESOLUTION_MV = 0.1


def parse_show(text):
    """Device voltages from ngspice's 'show all : vds vdss vgs' listing, MOS devices only.

    ngspice cuts names to 21 characters, so two devices may share a name: a list keeps both.
    """
    devices = []
    names = None
    columns = {}

    def close():
        if names is None:
            return
        for parameter in PARAMETERS:
            if parameter not in columns:
                raise MeasureError(f"no {parameter} row for {names[0]}")
        present = PARAMETERS + tuple(parameter for parameter in OPTIONAL if parameter in columns)
        for index, name in enumerate(names):
            values = [columns[parameter][index] for parameter in present]
            # sources, resistors and capacitors list no MOS voltages, whatever else they list
            if all(columns[parameter][index] == UNKNOWN for parameter in PARAMETERS):
                continue
            try:
                numbers = [float(value) for value in values]
            except ValueError:
                raise MeasureError(f"unreadable values for {name}: {values}")
            devices.append((name, dict(zip(present, numbers))))

    for line in text.splitlines():
        tokens = line.split()
        if not tokens:
            continue
        if tokens[0] == "device":
            close()
            names = tokens[1:]
            columns = {}
        elif names is not None and tokens[0] in PARAMETERS + OPTIONAL:
            if len(tokens) - 1 != len(names):
                raise MeasureError(f"{tokens[0]} row has {len(tokens) - 1} values for {len(names)} devices")
            columns[tokens[0]] = tokens[1:]
        elif names is not None and tokens[0] == "model":
            continue
        elif ":" in line and names is not None:
            close()
            names = None
    close()
    if not devices:
        raise MeasureError("no MOS device in the listing")
    return devices


def drawn_longer(devices, longer_than):
    """The devices drawn longer than longer_than (m); every device must list its length."""
    if longer_than is None:
        return devices
    unsized = [name for name, value in devices if "l" not in value]
    if unsized:
        raise MeasureError(f"no l listed for {unsized[0]}")
    return [(name, value) for name, value in devices if value["l"] > longer_than]


def stress(devices, exclude=(), longer_than=None):
    chosen = [(name, value) for name, value in drawn_longer(devices, longer_than)
              if not any(pattern in name for pattern in exclude)]
    if not chosen:
        raise MeasureError("every device was excluded")
    worst = {}
    for label, key in (("vgs_max_v", lambda d: abs(d["vgs"])),
                       ("vds_max_v", lambda d: abs(d["vds"])),
                       ("vgd_max_v", lambda d: abs(d["vgs"] - d["vds"]))):
        name, value = max(chosen, key=lambda item: key(item[1]))
        worst[label] = (key(value), name)
    return worst


def terminal_peak(devices):
    """Largest voltage between any two terminals of any device; the body counts where vsb was listed."""
    def peak(value):
        vgs, vds = value["vgs"], value["vds"]
        pairs = [vgs, vds, vgs - vds]
        if "vsb" in value:
            vsb = value["vsb"]
            pairs += [vsb, vds + vsb, vgs + vsb]
        return max(abs(pair) for pair in pairs)
    if not devices:
        raise MeasureError("no device to judge")
    name, value = max(devices, key=lambda item: peak(item[1]))
    return peak(value), name


def saturation_margin(devices, prefix, on_vgs=ON_VGS, longer_than=None):
    """Smallest vds - vdss of the conducting devices under prefix; dummies and open switches have abs(vgs) < on_vgs.

    With longer_than (m), devices at or below that drawn length are left out, as switches and logic at the
    rated lengths are, which an extracted netlist no longer tells apart by name.
    """
    chosen = drawn_longer([(name, value) for name, value in devices
                           if name.startswith(prefix) and abs(value["vgs"]) >= on_vgs], longer_than)
    if not chosen:
        raise MeasureError(f"no conducting device under {prefix}")
    name, value = min(chosen, key=lambda item: item[1]["vds"] - item[1]["vdss"])
    return value["vds"] - value["vdss"], name


def main(argv=None):
    parser = argparse.ArgumentParser(description="terminal voltages and saturation margin from device listings")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--set", action="append", required=True, metavar="NAME=FILE,FILE",
                        help="listings judged together; figures are prefixed with NAME")
    parser.add_argument("--within", default="",
                        help="judge only devices whose name starts with this, as n.xdut. for a block bench")
    parser.add_argument("--exclude", action="append", default=[],
                        help="leave out of the voltage figures devices whose name holds this text")
    parser.add_argument("--margin", action="append", default=[], metavar="LABEL=PREFIX:NAME",
                        help="smallest vds - vdss, in mV, of the conducting devices under PREFIX in set NAME")
    parser.add_argument("--longer-than", type=float, default=None, metavar="UM",
                        help="voltage figures and margins judge only devices drawn longer than this, in um")
    parser.add_argument("--over-supply", action="append", default=[], metavar="LABEL=NAME",
                        help="largest terminal voltage of any device in set NAME less the supply, in mV")
    parser.add_argument("--peak", action="append", default=[], metavar="LABEL=NAME",
                        help="largest terminal voltage of any device in set NAME, in V")
    parser.add_argument("--vdd", type=float, default=None,
                        help="supply in volts (default: SIGNOFF_VDD)")
    args = parser.parse_args(argv)
    figures = {}
    try:
        sets = {}
        for item in args.set:
            name, _, files = item.partition("=")
            if not name or not files:
                raise MeasureError(f"bad --set {item!r}")
            sets[name] = []
            for file in files.split(","):
                path = Path(args.folder) / file
                if not path.is_file():
                    raise MeasureError(f"{path}: no such file")
                sets[name] += [device for device in parse_show(path.read_text())
                               if device[0].startswith(args.within)]
            if not sets[name]:
                raise MeasureError(f"no device under {args.within!r} in set {name}")
        longer = args.longer_than * 1e-6 if args.longer_than is not None else None
        for name, devices in sets.items():
            for label, (value, device) in stress(devices, args.exclude, longer).items():
                figures[f"{name}_{label}"] = value
                print(f"# {name}_{label} at {device}")
        for item in args.margin:
            label, _, rest = item.partition("=")
            prefix, _, name = rest.rpartition(":")
            if name not in sets or not label or not prefix:
                raise MeasureError(f"bad --margin {item!r}")
            value, device = saturation_margin(sets[name], prefix, longer_than=longer)
            figures[label] = value * 1e3
            print(f"# {label} at {device}")
        for item in args.over_supply:
            label, _, name = item.partition("=")
            if name not in sets or not label:
                raise MeasureError(f"bad --over-supply {item!r}")
            supply = args.vdd if args.vdd is not None else os.environ.get("SIGNOFF_VDD")
            if supply is None:
                raise MeasureError("no supply: give --vdd or set SIGNOFF_VDD")
            value, device = terminal_peak(sets[name])
            figures[label] = round((value - float(supply)) * 1e3 / RESOLUTION_MV) * RESOLUTION_MV
            print(f"# {label} at {device}")
        for item in args.peak:
            label, _, name = item.partition("=")
            if name not in sets or not label:
                raise MeasureError(f"bad --peak {item!r}")
            value, device = terminal_peak(sets[name])
            figures[label] = value
            print(f"# {label} at {device}")
    except MeasureError as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
