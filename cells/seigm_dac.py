#!/usr/bin/env python3
"""Writes cells/seigm_dac.spice: the drivers, switches and 126 unit sinks repeat by bit and side."""
import sys
from pathlib import Path

BITS = 6
PMOS = "sg13_hv_pmos w=1u l=0.5u    $ logic, rated length"
NMOS = "sg13_hv_nmos w=1u l=0.6u    $ logic, rated length"

# steering switch width by bit, for about 15 mV of drop at the group current at ss_hot
STEER_WIDTH = {5: "8u", 4: "4u"}


def steer_switch(bit):
    width = STEER_WIDTH.get(bit, "2u")
    return f"sg13_hv_nmos w={width} l=0.6u    $ switch, rated length"


def driver(bit):
    # shunt = nor(gm, enb), so enable low turns every shunt off and every steering switch on
    # enable low also clamps the stack node of the nor, which would float at a high code bit
    return [
        f"* bit {bit} drivers",
        f"xnorp{bit}a nor{bit} enb vdd vdd {PMOS}",
        f"xnorp{bit}b shunt{bit} gm{bit} nor{bit} vdd {PMOS}",
        f"xnorn{bit}a shunt{bit} gm{bit} vss vss {NMOS}",
        f"xnorn{bit}b shunt{bit} enb vss vss {NMOS}",
        f"xoffnor{bit} nor{bit} enb vss vss sg13_hv_nmos w=0.5u l=0.6u    $ clamp, rated length",
        f"xinvp{bit} steer{bit} shunt{bit} vdd vdd {PMOS}",
        f"xinvn{bit} steer{bit} shunt{bit} vss vss {NMOS}",
        "",
    ]


def group(side, bit):
    units = 2**bit
    lines = [
        f"* side {side} bit {bit}, {units} unit{'s' if units > 1 else ''}",
        f"xsteer{side}{bit} cas{side} steer{bit} group{side}{bit} vss {steer_switch(bit)}",
        f"xshunt{side}{bit} dump shunt{bit} group{side}{bit} vss {steer_switch(bit)}",
    ]
    lines += [f"xunit{side}{bit}_{index} group{side}{bit} vbu vcu enb vss seigm_dac_unit" for index in range(units)]
    return lines + [""]


def netlist():
    lines = [
        "* written by cells/seigm_dac.py",
        ".subckt seigm_dac_unit out vbu vcu enb vss",
        "xsource mid vbu vss vss sg13_hv_nmos w=2.5u l=20u    $ 0.667 uA, 50 um2 for about 0.55 % current sigma",
        "xcascode out vcu mid vss sg13_hv_nmos w=2u l=1u    $ low vdsat, so the unit drain can sit near 0.55 V",
        "xoffmid mid enb vss vss sg13_hv_nmos w=0.5u l=0.6u    $ clamp, rated length",
        ".ends",
        "",
        ".subckt seigm_dac vdd vss en enb gm5 gm4 gm3 gm2 gm1 gm0 ixa ixb vbu vcu vcout",
        "",
    ]
    for bit in range(BITS):
        lines += driver(bit)
    for side in "ab":
        for bit in range(BITS):
            lines += group(side, bit)
    lines += [
        "* output cascodes",
        "xouta ixa vcout casa vss sg13_hv_nmos w=25u l=1u    $ about 0.25 V vdsat at 42 uA, ss hot",
        "xoutb ixb vcout casb vss sg13_hv_nmos w=25u l=1u    $ about 0.25 V vdsat at 42 uA, ss hot",
        "xoffcasa casa enb vss vss sg13_hv_nmos w=1u l=0.6u    $ clamp, rated length",
        "xoffcasb casb enb vss vss sg13_hv_nmos w=1u l=0.6u    $ clamp, rated length",
        "",
        "* dump",
        "* the dump diode holds the dump node near the output level and a spare unit keeps it biased at code 63,"
        " so that no off switch sees the whole supply",
        "xdump dump dump vdd vdd sg13_hv_pmos w=20u l=1u    $ 0.7 to 85 uA at about 1 V",
        "xkeep dump vbu vcu enb vss seigm_dac_unit",
        "xoffdump dump en vdd vdd sg13_hv_pmos w=1u l=0.5u    $ clamp, rated length",
        "",
        "* tracking source, 0.8 unit into each output",
        "xicunit0 icgate vbu vcu enb vss seigm_dac_unit",
        "xicunit1 icgate vbu vcu enb vss seigm_dac_unit",
        "xicunit2 icgate vbu vcu enb vss seigm_dac_unit",
        "xicunit3 icgate vbu vcu enb vss seigm_dac_unit",
        "xicdiode icgate icgate vdd vdd sg13_hv_pmos w=2u l=4u m=5    $ five fingers at 0.53 uA, long for low lambda",
        "xica ixa icgate vdd vdd sg13_hv_pmos w=2u l=4u    $ one finger, 8 um2 for about 1 % current sigma",
        "xicb ixb icgate vdd vdd sg13_hv_pmos w=2u l=4u    $ one finger",
        "xofficgate icgate en vdd vdd sg13_hv_pmos w=1u l=0.5u    $ clamp, rated length",
        "",
        ".ends",
    ]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).with_suffix(".spice")
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(netlist())
