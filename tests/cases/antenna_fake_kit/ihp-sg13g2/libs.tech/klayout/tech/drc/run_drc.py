#!/usr/bin/env python3
"""Fake antenna runner for the antenna check tests."""

import argparse
import os
import shutil
import sys
from pathlib import Path

EMPTY_REPORT = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <description>DRC Run Report at</description>
 <top-cell>{topcell}</top-cell>
 <categories>
 </categories>
 <cells>
 </cells>
 <items>
 </items>
</report-database>
"""

# Read the runner's arguments
parser = argparse.ArgumentParser()
parser.add_argument("--path", required=True)
parser.add_argument("--run_dir", required=True)
parser.add_argument("--topcell", required=True)
parser.add_argument("--antenna_only", action="store_true")
arguments = parser.parse_args()
report = Path(arguments.run_dir) / f"{Path(arguments.path).resolve().stem}_{arguments.topcell}_antenna.lyrdb"
mode = os.environ.get("CELDRA_FAKE_ANTENNA", "")
print(f"fake antenna runner, mode {mode or 'unset'}, report {report}")

# Act out the chosen case
if mode == "none":
    sys.exit(0)
if mode == "garbled":
    report.write_text("Ant.a 0\nAnt.b_Metal1 0\n")
    sys.exit(0)
if mode == "empty":
    report.write_text(EMPTY_REPORT.format(topcell=arguments.topcell))
    sys.exit(0)
if mode == "status":
    shutil.copyfile(os.environ["CELDRA_FAKE_ANTENNA_REPORT"], report)
    sys.exit(1)
print(f"unknown mode '{mode}'")
sys.exit(2)
