#!/usr/bin/env python3
"""Add what Magic leaves out of the opamp1 GDS for the kit's DRC deck."""

import os
import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)

# Rppd.d asks for 0.18 um, and 0.2 um leaves a margin
SURROUND_UM = 0.2


def add_extblock(layout):
    """Cover every rppd body, heads included, with EXTBlock in the cell that draws it."""
    gatpoly = layout.layer(*GATPOLY)
    polyres = layout.layer(*POLYRES)
    extblock = layout.layer(*EXTBLOCK)
    grow = round(SURROUND_UM / layout.dbu)
    count = 0
    for cell in layout.each_cell():
        bodies = db.Region(cell.shapes(polyres))
        if bodies.is_empty():
            continue
        poly = (db.Region(cell.shapes(gatpoly)) + bodies).merged()
        for polygon in poly.interacting(bodies).each():
            cell.shapes(extblock).insert(polygon.bbox().enlarged(grow, grow))
            count += 1
        print(f"extblock: {cell.name}: {bodies.count()} rppd bodies covered")
    return count


def main(argv):
    if len(argv) != 3:
        print("usage: extblock.py MAGIC.gds OUT.gds", file=sys.stderr)
        return 2
    source, target = argv[1], argv[2]
    layout = db.Layout()
    try:
        layout.read(source)
    except RuntimeError as problem:
        print(f"extblock: cannot read {source}: {problem}", file=sys.stderr)
        return 1
    tops = layout.top_cells()
    if len(tops) != 1 or tops[0].name != "opamp1":
        names = ", ".join(cell.name for cell in tops) or "none"
        print(f"extblock: {source} must have the one top cell opamp1, not {names}", file=sys.stderr)
        return 1
    count = add_extblock(layout)
    if count == 0:
        print(f"extblock: {source} holds no rppd body", file=sys.stderr)
        return 1
    partial = target + ".part.gds"
    layout.write(partial)
    os.replace(partial, target)
    print(f"extblock: wrote {target} with {count} EXTBlock shapes")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
