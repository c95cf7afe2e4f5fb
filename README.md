# Celdra

Celdra sizes, draws and verifies the analog blocks of a low-power single-bit third-order CIFB delta-sigma modulator for a digital hearing aid. The modulator samples at 3.2 MHz with an oversampling ratio of 160 for a signal band of 100 Hz to 10 kHz. Every block is built on IHP SG13G2 from the kit's 1.2 V devices (sg13_lv_nmos and sg13_lv_pmos), MIM capacitors (cap_cmim) and rppd resistors. Celdra itself is a Tcl command, `bin/celdra`, with its package in `celdra/`.

The first block is `opamp1`, the op-amp of the first integrator. It is a fully differential two-stage Miller op-amp with a folded-cascode summing stage, a class-AB output stage and a switched-capacitor common-mode feedback (CMFB) clocked by phi1 and phi2. Its rows of the specification must hold at 1 pF per output, at every corner, on the extracted netlist.

| block | function | release |
|---|---|---|
| opamp1 | first-integrator op-amp | first |
| opamp2, opamp3 | second and third integrator op-amps | next |
| comparator | dynamic comparator with an SR latch | next |
| modulator | switched-capacitor modulator with its non-overlapping clock generator | next |

## Building

Run `make` in the root of the repository. It sizes opamp1 from its design intent into build/size, checks the committed netlist, draws its layout into build/opamp1/opamp1.gds and prints the figures that the op and ac benches give on the schematic at the typical corner.

`make test` is the test command of the project. It builds the gm/ID tables and the mismatch coefficients, runs the unit tests, draws the gm/ID plots, sizes opamp1, checks the netlist, compares the predictions with ngspice, builds the layout, runs the kit's antenna deck on it and then runs the sign-off, which takes minutes. Make stops at the first step that fails and returns its error.

| target | what it does |
|---|---|
| `all` (the default) | `size`, `netlist`, `layout` and `figures` |
| `size` | sizes opamp1 from designs/opamp1/intent.tcl with `bin/celdra size opamp1` and writes its netlist and predictions into build/size; signoff holds the committed designs/opamp1/opamp1.spice and predicted.tsv to them |
| `adopt-size` | copies build/size/opamp1.spice and predicted.tsv into designs/opamp1, to be committed after a change of the intent, the tables or the tool |
| `netlist` | lists the devices of designs/opamp1/opamp1.spice with `bin/celdra devices` and fails on a netlist it cannot read |
| `compare` | runs the ac, noise, settle, loopgain and op benches, the settle and slew runs on the falling step too and a common-mode loop deck on designs/opamp1/opamp1.spice at the three corners with `bin/celdra compare opamp1`, writes reports/opamp1_compare.md and fails on a figure that misses the tolerance of its prediction in designs/opamp1/predicted.tsv |
| `layout` | runs the Magic layout script, then adds EXTBlock over the resistor bodies with a KLayout step |
| `antenna` | runs the kit's KLayout antenna deck on build/opamp1/opamp1.gds with `layout/antenna.py`, and fails on any violation or on a run that gives no complete report |
| `figures` | draws doc/figures/cm_transfer_tt.png with doc/figures/cm_transfer.tcl (the cmtransfer bench on the schematic at tt) and runs `signoff sim` for the op and ac benches on the schematic at tt |
| `tables` | sweeps both devices at every transistor corner with `bin/celdra sweep` into build/tables |
| `mismatch` | fits the Pelgrom coefficients with `bin/celdra mismatch` into build/tables/pelgrom.txt |
| `plots` | draws gm/ID against ID/W at every corner with `bin/celdra plot` into build/plots |
| `unit` | runs the tcltest suites in tests, after `tables` and `mismatch`, which some of them read |
| `signoff` | runs `signoff run signoff/opamp1.toml` on the built layout |
| `crossings` | runs every bench at the three corners and at the 16 crossings of the specification's ranges with `signoff run signoff/opamp1_crossings.toml`, then writes reports/opamp1_crossings.md and reports/opamp1_crossings.tsv with `bin/celdra crossings` (outside CI; the whole target took 124 min 35 s with eight jobs at commit 4adf339, with the unit tests and scratch simulations running beside it for part of that time) |
| `scratch` | runs tests/scratch/run.sh, which copies the project into build/scratch twice, plants the servo-fallback test deck in place of benches/ac.sp in one copy and the patch tests/faults/cmfb_hysteresis.patch in the other, and runs `signoff sim` there, where each case must miss its row (servo_drop at ss_cold_low, cm_transfer at tt); outside CI |
| `test` | `unit`, `plots`, `size`, `netlist`, `compare`, `layout`, `antenna` and then `signoff` |
| `clean` | removes build |

`JOBS` sets how many ngspice runs `tables`, `mismatch` and `compare` start at a time (default: the number of cores), each with one thread. The tables, their grid, the lookup and the mismatch coefficients are described in "gm/ID tables and mismatch coefficients" (doc/gm_id_tables.rst).

`celdra size` sizes every device from its gm/ID, L and current, solves the DC state at the three corners and the 16 crossings, predicts Iq from both translinear loops, the supply current, the CMFB range, the offset and Iq spread, the static common-mode error vf - vb with its spread and the supply current of the two planted faults, and refuses a sizing that breaks the headroom table unless the shortfall is listed in signoff/pending as celdra:sizing:opamp1:headroom:CORNER:DEVICE or celdra:sizing:opamp1:cmfb:CORNER. It also refuses a sizing whose vf - vb at plus or minus three sigma lies more than 35 mV from zero at a corner, unless the miss is listed as celdra:sizing:opamp1:target:CORNER:cm_static. A nodal model of the cell then gives the open-loop response at 1 pF and at the integrating-phase load, the gain of each stage, the common-mode loop, the loop of the first integrator, the slew of each output and the settling in the first integrator on the rising and the falling step, and the input-referred noise with the share of each device. A large-signal transient of the same cell on its table currents and gate charges, with its bias nets free, gives the common-mode jump of the settle bench's step on both edges. Cc and Rz can be given as values or sized by rules of the intent. Every binding row of the specification is judged on the predictions, and a predicted miss stops the tool unless it is listed as celdra:sizing:opamp1:spec:CORNER:ROW. `celdra scan opamp1` predicts the unity-gain frequency, phase margin and settling for every pair of a list of Cc and a list of Rz. `celdra jump opamp1` predicts the common-mode jump of both steps for a netlist. The guide "Sizing opamp1 with celdra size" (doc/sizing.rst) describes the intent file, the checks and the accuracy against ngspice.

`celdra compare` checks those predictions and the AC, noise and settling figures against ngspice at each corner. It runs every bench at every corner in one pool of ngspice runs, reads the DC gain, both stage gains, the unity-gain frequency and the phase margin of the differential and common-mode loops and the crossover and phase margin of the first integrator's loop from the responses, runs the settle and slew benches on the rising and the falling step, and judges each figure against its row of predicted.tsv. A miss is excused by a row celdra:compare:opamp1:FIGURE or celdra:compare:opamp1:FIGURE:CORNER in signoff/pending, and a row under which nothing misses fails. The report is written before the command fails. The guide "Comparing the predictions of opamp1 with ngspice" gives the benches, the tolerances and the report.

## Crossings

The specification's ranges (1.08 V to 1.32 V, -40 C to 85 C, passives with or against the transistors) allow crossings that the three corners of the specification do not cover. Fourteen are run: slow and cold at 1.08 V, fast and hot at 1.08 V, 1.2 V and 1.32 V with the passives at either extreme, and the passives against the transistors, slow with bcs passives at 1.08 V and 85 C, 27 C and -40 C and at 1.2 V and 85 C, and fast with wcs passives at 1.32 V and -40 C and 27 C and at 1.2 V and -40 C. A crossing at which a missed row has been mended becomes a corner of signoff/opamp1.toml, so that CI holds its rows, and ss_cold_low is one. signoff/opamp1_crossings.toml includes signoff/opamp1.toml, adds the other crossings as corners and repeats each sampled row at all of them. `make crossings` runs it through signoff on the extracted netlist. signoff exits 1 because rows are missed, which the target accepts, but the report step fails when signoff's report.json or spec/values.csv cannot be read, when a row's verdict there disagrees with the values, or when a committed input of the run differs from the commit. Commit the benches and configuration before you run it, because the report names the commit. Every miss at a crossing stands in signoff/pending as celdra:crossings:opamp1:CROSSING:ROW with its figure, and a unit test holds that list to reports/opamp1_crossings.tsv.

Everything that the build writes goes under build, which is never committed. signoff also leaves spec/table.md and spec/values.csv in the root.

CI runs `bash .ci/run`. The script installs make, tcl, tcllib, rsync, patch and gnuplot-nox from Debian, checks that every other tool is on PATH, runs `make test` and prints signoff/pending at the end under the heading "Open items (signoff/pending)". On two cores with an empty HOME the whole script took 37 min 56 s at commit d4de8e2, with the run bound to two cores, of which signoff's spec check took 1170 s at its four corners; the time is measured again whenever a corner, a bench or a fault is added.

## Tools

Every tool below must be on PATH. Only the Debian packages named above are installed by .ci/run.

| tool | use |
|---|---|
| ngspice 45 with the IHP kit's OSDI models | the benches |
| Magic | layout drawing and extraction |
| Netgen | LVS |
| KLayout with its Python module | DRC and the EXTBlock step |
| xschem | schematics and testbench netlists |
| openvaf | Verilog-A compilation |
| tclsh with tcllib | the Celdra tool and its tests |
| python3, 3.11 or newer | reading the TOML limits file (its tomllib module) |
| gnuplot | the gm/ID plots (Debian's gnuplot-nox) |
| GNU make | the build |
| `signoff` | the sign-off command that the project needs, installed on the machine and not part of this repository |
| coreutils `nproc` and `timeout` | the default job count and the time limit of each ngspice run |

## Environment

| variable | value |
|---|---|
| `PDK_ROOT` | the folder that holds the ihp-sg13g2 kit, which must be set before you run make |
| `PDK` | `ihp-sg13g2`, exported by the Makefile and by .ci/run |
| `PYTHON_EXE` | a Python that imports the klayout module (default `python3`) |

xschem needs a `~/.xschem` folder, which .ci/run makes. When you run ngspice outside signoff, copy the kit's `.spiceinit` from `$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice` into the run folder and run one ngspice thread a run.

## Sign-off

The last line that `signoff run` prints is its verdict. Only `SIGNOFF PASS` means that opamp1 is signed off.

| verdict | meaning | exit status |
|---|---|---|
| `SIGNOFF PASS` | every check passed or had nothing to judge | 0 |
| `SIGNOFF OPEN` | every item that failed is listed in signoff/pending | 0 |
| `SIGNOFF FAIL` | an item failed that signoff/pending does not list | 1 |
| `SIGNOFF ERROR` | the configuration could not be read | 2 |

An OPEN run is not signed off, so CI prints signoff/pending after every run. The report of the last run is build/signoff/opamp1/report.json. The document "opamp1 design review findings" lists every finding of the design review with the test or run that covers it.

## Repository

| folder | contents |
|---|---|
| bin | the `celdra` command (`bin/celdra help` lists its commands) |
| celdra | the Tcl package of the tool |
| designs/opamp1 | the design intent of opamp1 and the netlist and predictions that `celdra size` writes from it, and in study/ the intents of the first cut and of the settling closure attempts |
| benches | the ngspice benches that signoff runs, and loopgain.sp, which only `celdra compare` runs |
| layout | the Magic layout script and the KLayout EXTBlock step |
| lef | LEF views |
| models | Verilog-A models |
| signoff | the sign-off configuration, the locked specification and the list of open items |
| tests | the tcltest suites |
| tests/cases | test inputs written for this project |
| tests/fixtures | test inputs taken from elsewhere |
| tests/faults | patches for the planted faults, for the planted start-up fault of the design review and for the planted hysteresis of the CMFB mirror |
| tests/scratch | the script of the scratch runs on planted copies |
| reports | the reports of the last crossing run and of the last `celdra compare` run |
| doc | design notes, the design review table and the guides to the gm/ID tables, the sizing and the comparison with ngspice |
