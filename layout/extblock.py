#!/usr/bin/env python3
"""Adds EXTBlock (111/0) over every rppd body of a GDS that Magic wrote.

Magic's SG13G2 style leaves EXTBlock out of its GDS, and without it the kit's rules and the
extraction take an rppd for plain poly. The body is the PolyRes (128/0) shape of each resistor.
"""
import sys

import klayout.db as db

POLYRES = (128, 0)
EXTBLOCK = (111, 0)


def main(argv):
    if len(argv) != 2:
        print("usage: extblock.py LAYOUT.gds", file=sys.stderr)
        return 2
    layout = db.Layout()
    layout.read(argv[1])
    tops = layout.top_cells()
    if len(tops) != 1:
        print(f"extblock: {argv[1]} has {len(tops)} top cells", file=sys.stderr)
        return 1
    top = tops[0]
    bodies = db.Region(top.begin_shapes_rec(layout.layer(*POLYRES)))
    top.shapes(layout.layer(*EXTBLOCK)).insert(bodies)
    layout.write(argv[1])
    print(f"extblock: {bodies.count()} resistor bodies covered in {top.name}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
