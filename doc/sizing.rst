Sizing opamp1 with celdra size
==============================

``bin/celdra size opamp1`` turns the design intent of opamp1 into its SPICE netlist and predicts the DC state of that netlist at every corner and crossing of the specification. It reads three inputs.

==================================  ====================================================================
input                               contents
==================================  ====================================================================
designs/opamp1/intent.tcl           gm/ID and L of each device group, the currents, the class-AB split, Cc, Rz and the CMFB capacitors
signoff/opamp1.limits.toml          the corners of the specification; the four crossings are added by the tool
build/tables                        the gm/ID tables at five finger widths and the Pelgrom coefficients
==================================  ====================================================================

It writes designs/opamp1/opamp1.spice and designs/opamp1/predicted.tsv, or the folder given with ``-out``. Both files name their generator in their first line. Nothing is written when a step fails, and both files are replaced together.

The design intent
-----------------

The intent is a Tcl file that is read in a safe interpreter, so it can hold only these commands.

=============================================  ===========================================================
command                                        meaning
=============================================  ===========================================================
``current NAME VALUE``                         ibias, the mirror unit, the fixed tail, the nominal CMFB tail, the summing-branch current src, the sink current and the intended Iq
``split VALUE``                                share of src that flows in Mabn at the typical corner
``input_cm VALUE``                             input common mode of the op bench
``group NAME -gmid G -l L``                    a mirror family, drawn in unit fingers that each carry the mirror unit
``group NAME -gmid G -l L ?-fingers N? ?-m M?``  a device group sized from its gm/ID at its own current
``group NAME -l L``                            a stack device whose width closes a translinear loop (stkn2, stkp1)
``group NAME -w W -l L``                       a switch or a clock inverter of fixed size
``capacitor NAME VALUE``                       Cc of one output (both branches), Cfix or Csw
``resistor rz VALUE -w W``                     Rz of one branch, drawn as four rppd segments
=============================================  ===========================================================

An unknown group, a missing group or current, a value that is not a number and a file that is not Tcl each stop the tool with a message that names the file and the line.

Sizing
------

Each width follows from the gm/ID, L and current of its group at the typical corner, at the device's own VDS and VSB. The tool solves the DC state, sizes again at the solved operating points and repeats this four times. Matched devices of a group get one width, taken at the group's reference device. A mirror family gets one unit finger, and each of its devices has as many fingers as it carries units, so a current that is no whole number of units is refused.

The stack devices Mstkn2 and Mstkp1 are not given a gm/ID. Their width is the one that closes the loop Vgs(Moutn) + Vgs(Mabn) = Vgs(Mstkn1) + Vgs(Mstkn2), and its PMOS twin, at the intended Iq and the stack currents that the mirrors really give.

Finger widths are rounded to the 5 nm grid (10 nm under 0.3 um, which the layout script needs for contacts). The current density of the kit's devices depends on the finger width by up to a factor of two between 0.44 um and 6 um at ss and -40 C, so every lookup interpolates between tables at finger widths of 0.5, 1, 2, 4 and 8 um. A finger outside that range takes the nearest table.

DC state
--------

At each corner the tool solves the bias branches (the reference, the cascode-bias and class-AB stacks, the CMFB replica), then each half of the summing stage with its class-AB control and output stage, and then the tail. The outputs are held at vdd/2 and the inputs at the input common mode, as in the op bench. The CMFB part of the tail is what balances the sinks against the sources, and vf - vb, the clocked common-mode error, follows from the current that Mcm must carry. The supply current is given at the corner's own supply and at 1.2 V, where the supply rows of the specification are measured.

The mismatch spread of Iq and of the supply current comes from the sensitivity of the solved state to a 1 mV threshold step of each device, weighted by the device's Pelgrom sigma. A current-factor error acts as a threshold error of -dbeta/(gm/ID), so one solve a device serves both. The offset sigma adds the input pair, the sinks and the sources, each referred to the input through its gm.

Checks
------

The tool refuses a sizing in which a device that must stay saturated keeps less than 50 mV of VDS above VDSsat, in which the VDSsat of an output device at Iq exceeds the 0.15 V left for the output swing, or in which the CMFB cannot give the tail current it must add with vf within 50 mV of vb. The message names the device, the corner, the row of the headroom table and the shortfall. Diode-connected devices, switches and clock inverters are not checked.

A shortfall that is listed in signoff/pending as ``celdra:sizing:opamp1:headroom:CORNER:DEVICE`` (``:swing`` for the swing row) or ``celdra:sizing:opamp1:cmfb:CORNER`` is printed as a listed miss instead. A listed row that no longer falls short also stops the tool, so that its row is removed. The mirrored devices of half 2 share the row of half 1.

The current intent is the first cut of opamp1 expressed as gm/ID and L, and its netlist equals the first cut, which was written directly in SPICE, except for one grid step in XMstkp1. It keeps the first cut's shortfalls, which are listed: the NMOS and PMOS cascodes at every corner, the sinks at ss and 85 C, the output swing of Moutn at 85 C, and at fast, hot, 1.08 V the sinks (110 mV short), Msrc and the CMFB range.

Predictions
-----------

designs/opamp1/predicted.tsv has one row a figure and one column a corner: Iq, both supply currents with their sigma and mean plus three sigma, the Iq and offset sigma, the tail and its CMFB part against the CMFB range, vf - vb, every node voltage, the least headroom with its device and the margin of every checked device. Two rows give the supply current at 1.2 V of the planted faults of the plan, miller_cap_shrunk (every Miller capacitor at a quarter) and class_ab_missized (both output devices twice as wide). The second reaches 24.6 to 30.2 uA over the corners against the 20 uA row.

The sizing test (tests/size.test) compares the committed predictions with ngspice .op on the committed netlist at every corner. In its run on the committed intent, Iq lay within 4.0 % and the supply current within 1.9 % of ngspice, and every node within 7 mV, against tolerances of 10 % and 30 mV. The offset at three sigma is predicted at 3.70 mV at tt, where the first cut gave 3.85 mV over 200 mismatch samples (seed 7717), and the supply current at mean plus three sigma at 19.63 uA, where the same samples gave 19.51 uA. The predicted vf - vb at fast, hot, 1.08 V is -62.9 mV, where the crossing run of the first cut measured -65.4 mV in the clocked common mode.

Build
-----

``make size`` writes build/size/opamp1.spice and build/size/predicted.tsv. signoff's rebuilt check holds the committed files to them in every CI run, so after a change of the intent, the tables or the tool run ``make adopt-size`` to copy them into designs/opamp1 and commit both. The layout script reads the committed netlist. A sizing run takes about a minute, most of it in reading the 50 tables.
