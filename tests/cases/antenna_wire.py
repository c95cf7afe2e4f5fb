#!/usr/bin/env python3
"""Test layouts for the antenna check."""

import os
import sys
from pathlib import Path

import klayout.db as db

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)

# Wire lengths in nm, which give a Metal1 to gate area ratio of about 460 and 5 against the Ant.b limit of 200
WIRES = {"antenna_long": 200000, "antenna_short": 2000}

WIRE_WIDTH = 300


def draw(layout, name, length):
    """Draw one NMOS gate, W = 1 um and L = 0.13 um, with its poly contact on a Metal1 wire."""
    cell = layout.create_cell(name)

    # Place the gate
    cell.shapes(layout.layer(*ACTIV)).insert(db.Box(0, 0, 840, 1000))
    poly = db.Region(db.Box(355, -180, 485, 1540)) + db.Region(db.Box(240, 1180, 600, 1540))
    cell.shapes(layout.layer(*GATPOLY)).insert(poly.merged())

    # Contact the poly pad
    cell.shapes(layout.layer(*CONT)).insert(db.Box(340, 1280, 500, 1440))

    # Run the wire from the contact
    metal = db.Region(db.Box(270, 1210, 570, 1510)) + db.Region(db.Box(570, 1210, 570 + length, 1510))
    cell.shapes(layout.layer(*METAL1)).insert(metal.merged())

    gate = (db.Region(cell.shapes(layout.layer(*GATPOLY))) & db.Region(cell.shapes(layout.layer(*ACTIV)))).area()
    wire = db.Region(cell.shapes(layout.layer(*METAL1))).area()
    print(f"antenna_wire: {name}: gate {gate * 1e-6:.3f} um2, Metal1 {wire * 1e-6:.2f} um2, ratio {wire / gate:.1f}")
    return cell


def main(argv):
    if len(argv) != 2:
        print("usage: antenna_wire.py FOLDER", file=sys.stderr)
        return 2
    folder = Path(argv[1])
    folder.mkdir(parents=True, exist_ok=True)

    for name, length in WIRES.items():
        layout = db.Layout()
        layout.dbu = 0.001
        draw(layout, name, length)
        target = folder / f"{name}.gds"
        partial = folder / f"{name}.part.gds"
        layout.write(str(partial))
        os.replace(partial, target)
        print(f"antenna_wire: wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
