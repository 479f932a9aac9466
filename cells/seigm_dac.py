#!/usr/bin/env python3
"""Writes cells/seigm_dac.spice: the drivers, switches and 126 unit sinks repeat by bit and side."""
import sys
from pathlib import Path

BITS = 6
PMOS = "sg13_hv_pmos w=1u l=0.5u    $ logic, rated length"
NMOS = "sg13_hv_nmos w=1u l=0.6u    $ logic, rated length"
STEER = "sg13_hv_nmos w=2u l=0.6u    $ switch, rated length"


def driver(bit):
    return [
        f"* bit {bit} drivers",
        f"xnandp{bit}a shunt{bit} gm{bit} vdd vdd {PMOS}",
        f"xnandp{bit}b shunt{bit} en vdd vdd {PMOS}",
        f"xnandn{bit}a shunt{bit} gm{bit} nand{bit} vss {NMOS}",
        f"xnandn{bit}b nand{bit} en vss vss {NMOS}",
        f"xinvp{bit} steer{bit} shunt{bit} vdd vdd {PMOS}",
        f"xinvn{bit} steer{bit} shunt{bit} vss vss {NMOS}",
        "",
    ]


def group(side, bit):
    units = 2**bit
    lines = [
        f"* side {side} bit {bit}, {units} unit{'s' if units > 1 else ''}",
        f"xsteer{side}{bit} cas{side} steer{bit} group{side}{bit} vss {STEER}, under 50 mV drop at 16 uA",
        f"xshunt{side}{bit} dump shunt{bit} group{side}{bit} vss {STEER}",
    ]
    lines += [f"xunit{side}{bit}_{index} group{side}{bit} vbu vcu vss seigm_dac_unit" for index in range(units)]
    return lines + [""]


def netlist():
    lines = [
        "* written by cells/seigm_dac.py",
        ".subckt seigm_dac_unit out vbu vcu vss",
        "xsource mid vbu vss vss sg13_hv_nmos w=1u l=8u    $ 0.5 uA at about 0.3 V overdrive, 8 um2 for about 1.5 % current sigma",
        "xcascode out vcu mid vss sg13_hv_nmos w=1u l=2u    $ about 0.2 V vdsat at 0.5 uA, ss hot",
        ".ends",
        "",
        ".subckt seigm_dac vdd vss en gm5 gm4 gm3 gm2 gm1 gm0 ixa ixb vbu vcu vcout",
        "",
    ]
    for bit in range(BITS):
        lines += driver(bit)
    for side in "ab":
        for bit in range(BITS):
            lines += group(side, bit)
    lines += [
        "* output cascodes",
        "xouta ixa vcout casa vss sg13_hv_nmos w=20u l=1u    $ about 0.23 V vdsat at 31.5 uA, ss hot",
        "xoutb ixb vcout casb vss sg13_hv_nmos w=20u l=1u    $ about 0.23 V vdsat at 31.5 uA, ss hot",
        "",
        "* dump",
        "* the dump diode holds the dump node near the output level and a spare unit keeps it biased at code 63,"
        " so that no off switch sees the whole supply",
        "xdump dump dump vdd vdd sg13_hv_pmos w=20u l=1u    $ 0.5 to 63.5 uA at about 1 V",
        "xkeep dump vbu vcu vss seigm_dac_unit",
        "",
        "* array routing",
        "xwire_vbu vbu vss cparasitic c=30f    $ wire load estimate",
        "xwire_vcu vcu vss cparasitic c=30f    $ wire load estimate",
        "xwire_casa casa vss cparasitic c=10f    $ wire load estimate",
        "xwire_casb casb vss cparasitic c=10f    $ wire load estimate",
        "xwire_dump dump vss cparasitic c=20f    $ wire load estimate",
        "",
        ".ends",
    ]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).with_suffix(".spice")
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(netlist())
