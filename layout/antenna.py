#!/usr/bin/env python3
"""Antenna check with the kit's KLayout deck."""

import os
import signal
import subprocess
import sys
import time
from pathlib import Path

try:
    import klayout.db  # noqa: F401 (binds the shape classes that the report values return)
    import klayout.rdb as rdb
except ImportError as problem:
    print(f"antenna: {sys.executable} has no klayout module ({problem})", file=sys.stderr)
    sys.exit(1)

RUNNER = Path("ihp-sg13g2", "libs.tech", "klayout", "tech", "drc", "run_drc.py")

# The deck takes about 3 s on opamp1, so this only stops a hung run
TIME_LIMIT_S = 300

LOCATIONS_SHOWN = 3

# Rules written by the kit's antenna deck
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]
RULES = (["Ant.a", "Ant.c"]
         + [f"Ant.{rule}_{metal}" for metal in METALS for rule in "be"]
         + [f"Ant.{rule}_{via}" for via in VIAS for rule in "df"]
         + ["Ant.g", "Ant.h", "Ant.i"])


class CheckError(Exception):
    pass


def find_runner():
    """Return the kit's DRC runner under PDK_ROOT."""
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise CheckError("PDK_ROOT is not set, so the kit's antenna deck cannot be found")
    runner = Path(root) / RUNNER
    if not runner.is_file():
        raise CheckError(f"no antenna runner at {runner}, so PDK_ROOT holds no ihp-sg13g2 KLayout deck")
    return runner


def clear(run_dir, stem, topcell):
    """Remove the report and logs of an earlier run, so that a run that writes nothing cannot pass."""
    report = run_dir / f"{stem}_{topcell}_antenna.lyrdb"
    old = [report, run_dir / f"{stem}_{topcell}_antenna.log", run_dir / "runner.log"]
    old += run_dir.glob("drc_run_*.log")
    for path in old:
        try:
            path.unlink(missing_ok=True)
        except OSError as problem:
            raise CheckError(f"cannot remove the old {path}: {problem}")
    return report


def run(runner, gds, topcell, run_dir):
    """Run the deck with a time limit and return the exit status."""
    command = [sys.executable, str(runner), f"--path={gds}", "--antenna_only",
               f"--run_dir={run_dir}", f"--topcell={topcell}"]
    output = run_dir / "runner.log"
    print(f"antenna: running {runner} on {gds}, top cell {topcell}")
    start = time.monotonic()
    with open(output, "w") as log:
        # Start the runner in its own session, so that a time-out also stops the klayout it starts.
        process = subprocess.Popen(command, stdin=subprocess.DEVNULL, stdout=log,
                                   stderr=subprocess.STDOUT, start_new_session=True)
        try:
            status = process.wait(timeout=TIME_LIMIT_S)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise CheckError(f"the runner did not finish within {TIME_LIMIT_S} s and was stopped (output in {output})")
    print(f"antenna: runner finished in {time.monotonic() - start:.1f} s with status {status}")
    if status < 0:
        raise CheckError(f"the runner was killed by signal {-status} (output in {output})")
    if status not in (0, 1):
        tail(output)
        raise CheckError(f"the runner exited with status {status} (output in {output})")
    return status, output


def tail(output, count=10):
    """Print the last lines of the runner's output."""
    try:
        lines = output.read_text(errors="replace").splitlines()
    except OSError:
        return
    for line in lines[-count:]:
        print(f"  | {line}", file=sys.stderr)


def load(report, topcell, status, output):
    """Load the report and check that it holds every antenna rule."""
    if not report.is_file():
        tail(output)
        raise CheckError(f"the runner exited with status {status} but wrote no report {report}")
    database = rdb.ReportDatabase("")
    try:
        database.load(str(report))
    except RuntimeError as problem:
        raise CheckError(f"cannot read the report {report}: {problem}")
    if database.top_cell_name != topcell:
        raise CheckError(f"the report {report} is for top cell '{database.top_cell_name}', not {topcell}")
    names = {category.name() for category in database.each_category()}
    missing = [rule for rule in RULES if rule not in names]
    if missing:
        raise CheckError(f"the report {report} lacks the antenna rules {', '.join(missing)}, so the deck did not run in full")
    return database, names


def where(database, item):
    """Give the centre of an item in um and its cell."""
    cell = database.cell_by_id(item.cell_id())
    name = cell.name() if cell else "unknown cell"
    for value in item.each_value():
        if value.is_polygon():
            box = value.polygon().bbox()
        elif value.is_box():
            box = value.box()
        elif value.is_edge_pair():
            box = value.edge_pair().bbox()
        elif value.is_edge():
            box = value.edge().bbox()
        else:
            continue
        centre = box.center()
        return f"({centre.x:.3f}, {centre.y:.3f}) um in {name}"
    return f"no shape in {name}"


def violations(database):
    """Group the items of the report by rule."""
    found = {}
    for item in database.each_item():
        category = database.category_by_id(item.category_id())
        while category.parent() is not None:
            category = category.parent()
        rule = category.name()
        found.setdefault(rule, []).append(item)
    return found


def main(argv):
    if len(argv) != 4:
        print("usage: antenna.py GDS TOPCELL RUNDIR", file=sys.stderr)
        return 2
    gds, topcell, run_dir = Path(argv[1]), argv[2], Path(argv[3])
    sys.stdout.reconfigure(line_buffering=True)

    try:
        runner = find_runner()
        if not gds.is_file():
            raise CheckError(f"no layout at {gds}")

        # Name the report as the runner does, from the resolved layout path
        try:
            run_dir.mkdir(parents=True, exist_ok=True)
        except OSError as problem:
            raise CheckError(f"cannot make the run folder {run_dir}: {problem}")
        report = clear(run_dir, gds.resolve().stem, topcell)

        status, output = run(runner, gds, topcell, run_dir)
        database, names = load(report, topcell, status, output)
        found = violations(database)

        # Hold the status to the report
        if status == 1 and not found:
            tail(output)
            raise CheckError(f"the runner exited with status 1 but its report holds no violation (output in {output})")
    except (CheckError, OSError) as problem:
        print(f"antenna: {topcell}: {problem}", file=sys.stderr)
        return 1

    # Report each violated rule
    order = {rule: index for index, rule in enumerate(RULES)}
    for rule in sorted(found, key=lambda rule: (order.get(rule, len(RULES)), rule)):
        items = found[rule]
        places = "; ".join(where(database, item) for item in items[:LOCATIONS_SHOWN])
        more = f"; {len(items) - LOCATIONS_SHOWN} more" if len(items) > LOCATIONS_SHOWN else ""
        noun = "violation" if len(items) == 1 else "violations"
        print(f"antenna: {rule}: {len(items)} {noun} at {places}{more}")

    if found:
        total = sum(len(items) for items in found.values())
        print(f"antenna: {topcell} fails {len(found)} of {len(names)} rules ({total} violations, report {report})")
        return 1
    print(f"antenna: {topcell} clean ({len(names)} rules checked)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
