opamp1 design review findings
=============================

The tables below follow the findings R1 to R25 of *Design review of the opamp1 plan*, in its four parts: the review of the plan, the review of the first cut, the review of the revised plan and the review of the crossing run. R26 to R30 and R36 to R40 come from this project's own closure work, and R31 to R35 from the shared review of the closure plan. Each row gives the case in which the plan failed, the fix made, and the test or run of this project that covers the fix now.

``signoff`` runs the ac bench at tt, ss_hot and ff_cold on the extracted netlist and judges the rows dc_gain, gbw and phase_margin from it. ``celdra size`` predicts those figures with a nodal model of the cell, and ``celdra compare`` holds every prediction to ngspice runs of the project's benches on the schematic netlist at the three corners in every CI run. The figures of the compare run are in reports/opamp1_compare.md, whose first line names the run. Figures of the compare run below are those of the adopted design, at commit 6fc6229, unless a row names another design.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - At tt the Miller capacitor returned only to X while the input pair drove Y. Y escaped the Miller loop, so the unity-gain frequency came out near twice the target and the phase margin fell under 55 degrees.
     - Cc is split. Each output has Cc/2 with its own Rz to X and Cc/2 with its own Rz to Y.
     - Rows gbw and phase_margin in signoff. ``celdra size`` predicts the response by nodal analysis of both halves with X and Y as separate nodes and g_AB between them, and ``celdra compare`` holds its unity-gain frequency within 10 % and its phase margin within 5 degrees of ngspice (within 1.4 % and 4.9 degrees in the compare run).
   * - R2
     - high
     - At ss_hot the plan's own derating gave 18.5 MHz and the kit's figures 19.0 MHz, against the 20 MHz row.
     - The speed budget is set at ss_hot for 22 MHz there, with a 4.4 uA tail, Cc near 210 fF and Rz near 40 kOhm.
     - Row gbw in signoff, and ``celdra compare`` on gbw_mhz at ss_hot (22.59 MHz predicted, 22.28 MHz simulated on the schematic in the compare run, 20.80 MHz after extraction).
   * - R3
     - high
     - At tt the sinks drained into Y at a low VDS, where the kit's NMOS has a gds/ID near 0.22 per volt even at L = 10 um. The two stages gave 59 to 66 dB.
     - The summing stage is a folded cascode, so X and Y are both cascoded nodes.
     - Row dc_gain in signoff. ``celdra size`` predicts the gain of each stage (gain1_db to Y, gain2_db) from the tables at each device's own VDS at every corner and crossing, and ``celdra compare`` holds both within 2 dB of ngspice (within 0.5 dB in the compare run).
   * - R4
     - high
     - With the op bench open, nearly every mismatch sample at tt railed. The supply_current_mismatch row then passed without seeing the Iq spread.
     - The op bench closes a differential DC loop and holds the input common mode at 0.30 V.
     - Row op_balance of the project's configuration, which holds the differential output of each of the 50 mismatch samples of the op bench within 50 mV of zero on the extracted netlist.
   * - R5
     - medium
     - The op bench read Iq from a device name. signoff renumbers the devices of the extracted netlist, so ngspice stopped and the run was void.
     - No deck that signoff runs probes a device.
     - The signoff run in CI.
   * - R6
     - medium
     - On a clean build Magic's resistors failed DRC, because its generator defaults to bar 1 (CntB.h1) and it writes rppd without EXTBlock (111/0).
     - Rz is drawn on rppd with bar 0, and a KLayout step adds EXTBlock over each resistor body in the written GDS.
     - signoff drc and lvs.
   * - R7
     - medium
     - At mean plus 3 sigma at tt the budget left out the NMOS reference branch and the Mcmr replica and had no share for the Iq spread, which gave about 21 uA against 20 uA.
     - Every branch is budgeted (15.65 uA at tt) and the Iq spread has 2.5 uA at 3 sigma, which sets the class-AB loop devices at about four times the area of the ratio alone.
     - Rows supply_current and supply_current_mismatch in signoff. ``celdra size`` predicts the Iq and supply spread at every corner (17.76 uA at mean plus 3 sigma at tt, against 17.89 uA over 50 samples after extraction). ``celdra compare`` holds the predicted sigma of the supply current and of the offset to 50 mismatch samples of the op and offset benches at tt.
   * - R8
     - medium
     - At ss, -40 C and 1.08 V the sink of the PMOS stack kept only 9 to 78 mV of VDS with Mabp in the shared n-well, so Iq no longer followed the reference.
     - Mabp and the lower PMOS of the stack are drawn in n-wells of their own.
     - The crossing run (``make crossings``) runs every bench at ss, -40 C, 1.08 V (ss_cold_low), and its misses stand in signoff/pending. ``celdra size`` checks the headroom of every device at every corner and crossing, with tests just past each limit. At ss_cold_low it finds the sink of the PMOS stack (XMnstkp) 70.6 mV short of VDSsat + 50 mV in the adopted design (39.8 mV in the first cut), which stands in signoff/pending with the other shortfalls.
   * - R9
     - medium
     - Drawing only Moutp at the NMOS stack's ratio moved the supply to 12.9 uA, which passes the row, so the fault check would fail a correct design.
     - The patch draws both output devices of both halves twice as wide, so Iq doubles and the supply reaches about 23.6 uA.
     - ``celdra size`` predicts the supply current at 1.2 V of the faulty design at every corner (17.3 to 27.2 uA over the corners and crossings, 22.9 uA at tt and 25.6 uA at ss_hot, but 18.3 uA at ff_cold, so only tt and ss_hot would catch it) in designs/opamp1/predicted.tsv. The [[fault]] entry is not written yet.
   * - R10
     - medium
     - With Iab at 0.5 uA one output edge slews at only 2 to 5 V/us, and a 0.15 V step takes 30 to 75 ns of the 156 ns phase.
     - The slew budget takes the smaller of tail/Cc and 2 Iab/Cc, and the settling budget includes it. R22 of the revised plan replaced this formula, because the two halves slew at different rates (Iab/Cc and tail/(2 Cc)), and R22 stands.
     - Row settling in signoff, measured by the settle bench at three corners. ``celdra size`` predicts the slew of each output as R22 gives it, and ``celdra compare`` holds it within 20 % of a slew deck with a differential input step. In the compare run outn agrees within 5.6 % and outp within 17.0 %. The first cut's outp missed by 25.5 % at ff_cold, where the CMFB added tail current during the step.
   * - R11
     - medium
     - With ss transistors, bcs passives and 85 C, Rz on rhigh fell to about 23 kOhm and settling to 0.1 % took 172 ns against 156 ns.
     - Rz is drawn on rppd.
     - The crossing run at ss, 85 C, 1.08 V with bcs passives (ss_passives_bcs), whose settling and gbw misses stand in signoff/pending.
   * - R12
     - low
     - Seven time constants at a 10 MHz crossover take 111 ns, not the 80 ns of the plan.
     - The budget starts from a 17.6 MHz crossover at the 20 MHz row (63 ns linear) and adds the slewing time.
     - Row settling in signoff. tests/response.test holds the tool's slewing and linear settling to the closed form of a single pole within 1 %, and ``celdra compare`` holds the predicted settling within 20 % of the settle bench (115.2, 154.8 and 92.4 ns predicted against 106.5, 111.2 and 81.6 ns in the compare run, where ss_hot is a listed miss).
   * - R13
     - low
     - At ff_cold the rule p3 > 3 GBW with the one-node formula failed (87 MHz against 97 MHz) where the full expression passes.
     - The tool predicts the response by nodal analysis and judges the phase margin, not a pole rule.
     - Row phase_margin in signoff, and ``celdra compare`` on pm_deg at every corner (61.3 degrees predicted at ff_cold against 63.5 degrees from ngspice in the compare run).
   * - R14
     - low
     - With small sinks their flicker noise dominated, about 24 uV against the 20 uV stretch row.
     - The sinks are drawn with a large area, and the tool predicts the noise of each device.
     - Stretch row input_noise in signoff, measured by the noise bench. ``celdra size`` predicts the noise with the share of each device (the input pair 77 %, the sinks 17 % and the sources 6 % at tt), and ``celdra compare`` holds it within 2 dB of the noise bench (within 0.13 dB in the compare run). tests/response.test holds the input pair's share to its closed form 2 (sid + sfl/f)/gm^2.

Second review
-------------

A second review of the plan found two cases in the switched-capacitor CMFB.

.. list-table::
   :header-rows: 1
   :widths: 8 32 32 28

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - 1
     - NMOS-only switches cannot pass a high output level at slow, cold, 1.08 V, so the clocked output common mode drifts with the signal.
     - Transmission gates with clock inverters inside the cell switch the output and vcm plates. NMOS switches remain only at the low-voltage vb and vf plates.
     - Rows cm_clocked and cm_clocked_swing of the project's configuration, from the cmclk bench at a 0.7 V differential output at three corners, and the clocked CMFB check of the test suite at ss, -40 C, 1.08 V with a planted fault that removes the PMOS halves.
   * - 2
     - No sign-off figure sees the clocked output common mode, because the DC benches servo vf.
     - The settle bench and the cmclk bench run the CMFB from its clocks without the servo. The settle bench prints no settle_ns when the common mode before the step lies more than 50 mV from vcm or rings by 100 mV or more during it.
     - Row cm_clocked and row settling in signoff, and the clocked CMFB check of the test suite with a planted fault that lowers vb by 100 mV.

Review of the first cut
-----------------------

The first cut was run with the project's benches on its extracted netlist at the four crossings of the specification's ranges. The crossing run of this project, ``make crossings``, now repeats that run through signoff with signoff/opamp1_crossings.toml and writes reports/opamp1_crossings.md, and each miss at a crossing stands in signoff/pending as celdra:crossings:opamp1:CROSSING:ROW. The crossing table of "opamp1 design" gives the figures of the adopted design.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R15
     - high
     - Above the Miller zero at 4.8 MHz each branch acts as Rz, so the unity-gain frequency follows gm2 and Rz. It falls to 14.3 MHz with ss transistors and bcs passives, and the phase margin falls to 39.4 degrees at ff, -40 C with wcs passives.
     - The crossover is set by gm1/Cc, and the zero lies near the output pole at 1 pF.
     - The crossing run measures gbw and phase_margin at every crossing, and both misses are listed. ``celdra size`` predicts both at every crossing and lists them as predicted misses (celdra:sizing:opamp1:spec rows). At the first cut's bias no pair of Cc and Rz meets gbw at ss_hot and phase_margin at ff_cold together (see "Sizing opamp1 with celdra size"), so the new compensation is the work of the closure.
   * - R16
     - high
     - Settling takes 203 to 272 ns at every corner against 156 ns, because of slewing and the doublet near the 4.8 MHz zero.
     - The same as R15, with the slew of each half as R22 gives it.
     - Row settling at the three corners in CI and at each crossing in the crossing run, one row a corner, so that a corner without a figure leaves the others' figures. Three compensations were tried (R26 to R30). The adopted design settles in 83.7 to 110.0 ns on the schematic (``celdra compare`` at commit 41f14ce) and in 87.6 to 155.3 ns after extraction at every corner and crossing (``make crossings`` at commit 41f14ce).
   * - R17
     - high
     - At ff, 85 C, 1.08 V node F falls to about 0.09 V. The sinks sit in triode, the unity-gain frequency falls to 8.9 MHz, the clocked common mode sits 65 mV under vcm and the settle bench prints no settling time.
     - The cascode bias follows the sinks' VDSsat with margin, and the tool refuses a sizing that breaks the headroom table.
     - The crossing run at ff_hot_low, where the first cut missed gbw, cm_clocked, startup_cm, startup_cm_mismatch, supply_current_mismatch and settling. The adopted design meets cm_clocked, startup_cm, gbw and startup_cm_mismatch there, and supply_current_mismatch and settling stay listed misses. ``celdra size`` checks the headroom of every device at every corner and crossing and lists the shortfalls.
   * - R18
     - high
     - In a mismatch sample of the op bench at ss, -40 C, 1.08 V ngspice reported both outputs near 0 V, and op_balance passed because it reads only the difference.
     - The op bench prints the output common mode against vcm, and a row holds it in every sample. A start-up bench shows that the outputs reach vcm from an uncharged cell.
     - Rows op_cm (three corners) and op_cm_mismatch (50 samples at tt) in CI, and the same row at every crossing in the crossing run. The -513 mV of sample 40 at ss_cold_low came from ngspice's transient operating point and was no state of the cell (R24). With the op bench of commit 1456960 every sample there converges directly and the row holds (see "opamp1 design", History, and the guide of commit d8369a7). The start-up rows are given under R23.
   * - R19
     - medium
     - signoff does not run the kit's antenna rules, so a gate on a long wire could pass sign-off.
     - The project runs the kit's antenna deck on each layout, and CI fails on any violation.
     - ``make antenna`` in ``make test`` runs the kit's KLayout deck through layout/antenna.py, which fails on any violation and on a run that leaves no complete report. tests/antenna.test draws a gate on a 200 um wire, which the check fails, and a gate on a 2 um wire, which it passes, and holds that a missing GDS, a missing or garbled report and an unset PDK_ROOT fail.

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R20
     - high
     - With Rz in each split branch the two branches of one output act as Cc in series with Rz/2, so the zero lands near 55 MHz instead of near the output pole, and the unity-gain frequency falls to about 16 MHz at ss_hot.
     - The zero is computed as 1/(2 pi Cc (Rz/2 - 1/gm2)) and lies within about 20 % of the output pole at 1 pF.
     - tests/response.test shows that the short-circuit output current of the split branches vanishes at the tool's zero and not at the zero computed with Rz in place of Rz/2. ``celdra size`` writes the zero and the output pole at every corner (9.37 MHz and 11.71 MHz at tt for the adopted design, 5.6 MHz and 17.3 MHz for the first cut), and ``resistor rz -zero R`` places the zero by this formula.
   * - R21
     - high
     - At the integrating-phase load the output pole falls below beta times GBW, so linear settling at ss_hot takes about 104 ns instead of 63 ns.
     - Settling is budgeted from the closed-loop poles at the integrating-phase load.
     - The settle bench, which runs at that load, through the settling rows at every corner and crossing. ``celdra size`` predicts the open loop at the integrating-phase load (15.9 MHz and 64.0 degrees at tt) and the settling from the step response of the first integrator in its nodal model, which ``celdra compare`` holds within 20 % of the settle bench. tests/settle_model.test cuts Cc to 300 fF per output. With the bench that held the input common mode the model missed that case by 72.5 % (R26), and with the mended bench the case lies within the tolerance, so its listed row was removed.
   * - R22
     - medium
     - With the input pair fully steered one output slews at Iab/Cc and the other at tail/(2 Cc), so the output common mode jumps by 54 to 82 mV on each step.
     - The tool predicts each edge of each half and the common-mode recovery, and the settling budget includes both.
     - The settle bench's common-mode band (no settle_ns when the common mode rings by 100 mV or more) at every corner and crossing. ``celdra size`` predicts the slew of each output, and ``celdra compare`` holds the slews to ngspice (see R10). The common-mode jump comes from a large-signal transient of the step in the tool's model, which holds the plate edge coupled through CI and the unequal recovery of the output stages, and ``celdra compare`` holds it within 30 % of the settle bench (+138.0 mV predicted against +129.5 mV at tt at commit 223ff71, see "Sizing opamp1 with celdra size", Slew and settling).
   * - R23
     - medium
     - A start-up bench with ibias on from t = 0 and every node at 0 V tries only the easiest start.
     - The start-up bench ramps vdd with the clocks running and ibias delayed behind it, starts from an uncharged cell, from vf held high and low and from both outputs held at 0 V and at vdd, and runs on the mismatch samples.
     - benches/startup.sp with rows startup_cm and startup_diff (three corners) and startup_cm_mismatch and startup_diff_mismatch (50 samples at tt) in CI, and the sampled rows at every crossing in the crossing run. The planted patch tests/faults/startup_cmfb_latch.patch, which latches the CMFB mirror while the outputs sit low, failed startup_cm at all three corners in a scratch run on the first cut's extracted netlist (see "opamp1 design", Start-up, for its run on the adopted design).

Review of the crossing run
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R24
     - high
     - The op bench's false point at ss_cold_low (sample 40, and the nominal cell with the servo gain at 2000) came from ngspice's transient operating point after gmin and source stepping failed. It held 340 to 352 mV across the servo's 1 MH inductor, which is a short at DC, so it was a snapshot of the pseudo-transient. With vf forced, the output common mode crosses vcm once, at the same vf in both directions.
     - The op and offset benches drive vf from their servo without the inductor and switch off the transient operating point, so a point that is not reached voids the run. The ac and noise benches print the voltage across their inductor, and a row holds it within 1 mV. The start-up bench gets two more starts, with both outputs held at 0 V and at vdd. A common-mode transfer bench prints the vf at which the output common mode crosses vcm in each sweep direction, and a row holds the two within 5 mV.
     - Rows servo_drop, servo_drop_noise and cm_transfer at the three corners in CI and at every crossing in the crossing run, and the five starts of the start-up rows. The test deck tests/cases/servo_fallback_op.sp reproduces the fallback at ss_cold_low, and ``make scratch`` shows that it fails servo_drop (-340.2 mV at commit 1456960). The planted patch tests/faults/cmfb_hysteresis.patch fails cm_transfer at tt in the same scratch run (13.66 mV). tests/cmtransfer.test holds both crossings within 5 mV of the vf at which the op bench's servo holds the cell at tt, and tests/opcheck.test and tests/compare.test show that the tool's own readers fail on a log of the fallback.
   * - R25
     - medium
     - Every row of the crossing configuration moved into CI would take about 52 minutes of the 60 on two cores.
     - A crossing that is met becomes a corner of the CI configuration, and sampled rows run at tt and at a fixed list of crossings chosen from the last crossing run.
     - ss_cold_low, where the first cut missed phase_margin and the adopted design meets it, is a corner of signoff/opamp1.toml. The other crossings still miss a row and stay in the crossing run. The README gives the time of the whole .ci/run on two cores, measured again whenever a corner, a bench or a fault is added.

Review of the closure attempts
------------------------------

R26 to R30 were found while the settling row was worked on with the attempts of "opamp1 design", History. They are not part of the shared design review. The review of the closure plan below (R31, R32) corrects the causes that R26 and R28 gave, and R27 was closed by the settle bench that holds phi2 through its window.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R26
     - high
     - The settle bench holds the integrator's input common mode through 1 mS, so each output sees CI = 8 pF as common-mode load. With Cc near 300 fF and the first cut's CMFB mirror gain (attempt 2) the common-mode loop keeps only 19 to 31 degrees there, the output common mode rings for hundreds of ns after the step, and the settle bench gives 211 ns at tt where the model's differential step response gives 40 ns.
     - Corrected by R31. The load of CI to a held node was the bench's, not the integrator's, so the CMFB gain cut of attempts 3 chased an artefact of the bench. The settle bench now holds its input common mode only until the cycle of the step, and ``celdra size`` predicts the common-mode loop at the integrating network (cm_gbw_int_mhz and cm_pm_int_deg).
     - ``celdra compare`` holds both figures to an ngspice deck of that network (within 7.4 % and 3.2 degrees in the compare run), and tests/cmloop.test shows that the old deck, with CI to held inputs, misses the prediction. With Cc cut to 300 fF per output the differential model now lies within the tolerance of the mended settle bench (tests/settle_model.test).
   * - R27
     - high
     - After extraction the clock edges after the integrating phase move the output by up to 0.99 mV, which the old settle bench counted.
     - Closed: the bench holds phi2 through its window.
     - Rows settling and settle_end_error.
   * - R28
     - high
     - In the closure candidate the sinks ask only 0.6 uA of the CMFB mirror at tt. Mismatch sample 42 at tt asks for less than none, and both outputs latch at 0 V (op_cm_mismatch -599 mV, and startup_cm_mismatch in 25 of 249 starts). Its clocked common mode after extraction lies 54 to 74 mV under vcm.
     - Corrected by R32. With the CMFB's share of the tail back at 1.1 uA and its loop gain lowered through the gm/ID of XMcm (designs/opamp1/study/attempt3_cmfb_balanced.tcl) no sample latched, but the start-up spread widened to -71 to 65 mV. The spread comes from XMrefn and its feed, whose errors a lower gm/ID of XMcm turns into larger errors of vf, not from the CMFB gain. The adopted design keeps the CMFB share at about 1.3 uA, XMcm at a gm/ID of 21 and the long XMrefn and XMpn, and halves the loop gain with a divider on vf.
     - Rows op_cm_mismatch, startup_cm_mismatch and cm_clocked in CI. The adopted design's 50 start-up samples at tt lie between -11.1 and 28.5 mV after extraction.
   * - R29
     - medium
     - The gm/ID tables started at a finger of 0.5 um, and a narrower finger took the 0.5 um table. With stack devices 0.19 to 0.3 um wide the predicted Iq lay 20 to 46 % above ngspice at ff_cold and ff_hot_low.
     - The tables have a 0.25 um finger as well.
     - tests/size.test holds the predicted Iq of the committed netlist within 10 % of ngspice .op at every corner and crossing. With the 0.25 um table the closure candidate's Iq lay within 1 % of ngspice at five of them.
   * - R30
     - medium
     - The closure candidate's supply current spread over 50 mismatch samples at tt was 1.40 uA against 0.77 uA predicted, so mean plus three sigma came to 20.3 uA at Iq 3.7 uA. Its class-AB loop devices were short (XMoutn at L = 0.5 um) and small.
     - The candidate took Iq 3.4 uA (19.2 uA at mean plus three sigma in 50 samples). The prediction of the spread from the fitted Pelgrom coefficients is not trusted for short devices.
     - ``celdra compare`` holds the predicted supply sigma within 25 % of the 50 samples, which the candidate missed (+82 %).

Review of the closure plan
--------------------------

The shared review of the closure plan found R31 to R35. The first part of the closure mends the bench, the tool's model and the sizing for R31 and R32. R33 is mended by the placement of node F. R34 bears on the crossings and stays open as listed misses there, and R35 belongs to the layout's clock symmetry. R36 to R40 were found in this work.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R31
     - high
     - The settle bench held the input common mode at 0.30 V through 1 mS, so each output carried CI = 8 pF as common-mode load, where the integrator's inputs float with CS to a held plate. Released for the step, the common-mode jump of the first cut about doubled, to 140, 129 and 140 mV at tt, ss_hot and ff_cold after extraction (129.5, 123.4 and 120.9 mV on the schematic), past the bench's 100 mV guard.
     - The settle bench's hold falls from 1 mS to 1 nS at 6.4 us, before the step. ``celdra size`` models the integrating network for the common-mode loop and predicts the common-mode jump of both edges with a large-signal transient of the step. The adopted design balances the pull-up and pull-down of its output stages (R36), which brings the jump to 31 to 39 mV.
     - Row settling (through the bench's guard) at every corner in CI. tests/follow.test holds the input common mode of the settle bench at tt to CI/(CI + CS + Cin) of the output common mode within 20 % (0.888 against 0.880), and a copy of the bench that keeps the hold misses (0.330). ``celdra compare`` holds cm_gbw_int_mhz and cm_pm_int_deg to the deck of the integrating network, and the jump to cm_ring_mv within 30 %, which the adopted design meets at the three corners (``celdra compare`` at commit 9830803).
   * - R32
     - high
     - Over 50 samples the third attempt's static common-mode error had a sigma of about 25 mV, so mean plus or minus three sigma reached -82 to 88 mV. One sigma of XMrefn's threshold alone moved it by 20 mV, against 3.6 and 3.5 mV for XMcm and XMcmr.
     - XMrefn and XMpn are drawn long, at four times the unit's area, with their fingers widened to the unit's density (``-long`` of a mirror family), XMcm and XMcmr run at a gm/ID of 21 at L = 4 um, and a divider of 300 fF on vf halves the loop gain. ``celdra size`` predicts the static error and its sigma at every corner and refuses a sizing whose mean plus or minus three sigma lies more than 35 mV from zero unless it is listed.
     - ``celdra compare`` holds the predicted sigma to the 50 supply samples at tt within 25 % (6.64 mV predicted against 7.05 mV simulated, mean 0.70 mV, ``celdra compare`` at commit 9830803), and tests/cm_static.test shows that a halved or doubled prediction misses. A hand calculation of XMrefn's share at commit 18dc1b8 (5.56 mV per sigma) agrees with the 5.43 mV of ``celdra size`` ("opamp1 design", Hand calculation).
   * - R33
     - high
     - At fast and hot F sat at 0.1 V at every supply, the sinks left saturation and gbw fell to 14.7 MHz.
     - XMbcn2 at a gm/ID of 24 holds F near 0.17 V.
     - gbw at the six fast and hot crossings.
   * - R34
     - medium
     - Rz on rppd misses at the passive crossings in both phases; a MOS Rz biased like gm2 slows the step.
     - Open: no Cc, Rz or Iq tried meets both rows.
     - gbw and phase margin, both phases, 16 crossings.
   * - R35
     - low
     - A kick row over every clock edge fails by design at the phi2 rising edge, where Csw shares its charge with outputs that differ.
     - Open. The kick row leaves out the phi2 rising edge.
     - Not built yet. It belongs to the layout's clock symmetry.
   * - R36
     - high
     - At the step each output is first pushed the wrong way through CI, and the Miller capacitors kick X and Y with it, so one output stage pulls up and the other pulls down. With Moutp at a gm/ID near 20 the PMOS pull-up was much the stronger, the outputs recovered unequally and the common mode jumped by 95 to 104 mV (third attempt's continuation on the schematic). Equal slew of the two halves (attempt 2b) left the jump at 92 to 125 mV.
     - Moutp runs at a gm/ID of 14, which makes the two pulls about equal (jump 31 to 40 mV on the schematic, 35 to 41 mV after extraction). A wider Moutn shrinks the jump as well, but lowers Y until the NMOS cascode leaves saturation.
     - The settle bench's guard at every corner in CI. The tool's transient, with gate charges and free bias nets since commit 0dd7034, predicts 36.6, 29.9 and 30.7 mV at tt, ss_hot and ff_cold against 39.5, 30.5 and 39.9 mV from the settle bench (``celdra compare`` at commit 9830803). The error at ff_cold (+29.9 %) lies just inside the 30 % tolerance, because the model leaves out the ripple of the clocked CMFB.
   * - R37
     - medium
     - Drawing both mirror families in long units (10 um NMOS, 8 um PMOS) put about six times the gate area of the first cut on nref and four times on ibias, and at 0.25 uA nref still rose 6 us after the supply ramp. Every start of the start-up bench read the outputs near 0.14 V while they were still rising.
     - Only XMrefn and XMpn are drawn long, which adds little to the capacitance of nref.
     - Rows startup_cm and startup_cm_mismatch in CI (8.8 mV and -19.9 to 26.0 mV after extraction, ``make crossings`` at commit 9830803).
   * - R38
     - low
     - The zero rule placed Rz with the output pole of the cell drawn with the placeholder Rz, whose shorter rppd chain put less substrate capacitance on X and Y, so the zero of the adopted sizing lay 4.3 % above the output pole that a rule of 1.0 asked for.
     - The rule places Rz again with its own chain drawn until it moves by less than 0.1 %, and a Cc so small that no Rz settles reaches no unity-gain frequency in the search.
     - tests/response.test (response-compensate-rules) holds the zero within 2 % of the output pole for a rule of 1.0.
   * - R39
     - low
     - At the low-supply crossings the cmtransfer bench's coarse sweeps stopped unsolved with vf near vdd, where the outputs sit on the rail, so vf_gap_mv was not printed, and at ff_cold the cmclk bench started from ngspice's transient operating point.
     - The cmtransfer bench allows 500 iterations at each point, and the cmclk bench allows 5000 for its start and keeps the transient operating point off.
     - Row cm_transfer at every corner and crossing, and the CI run at commit 575a3de, whose sign-off logs (build/signoff/opamp1) show no transient operating point in any bench.
   * - R40
     - low
     - With F raised the saturated sinks carry 3.60 uA at tt, 85 C, so supply under mismatch reaches 20.31 uA.
     - Open: cutting a sink unit costs phase margin after extraction.
     - Row at tt_hot, listed.
