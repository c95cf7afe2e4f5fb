opamp1 first cut
================

opamp1 is the op-amp of the first integrator. It is a fully differential two-stage Miller op-amp with a PMOS input pair, a folded-cascode summing stage, a floating class-AB control and a push-pull output, and its output common mode is held by a switched-capacitor CMFB. This first cut was sized from the budgets and single-device runs. Its netlist, designs/opamp1/opamp1.spice, is now written by ``celdra size`` from designs/opamp1/intent.tcl, which holds the first cut's sizes as gm/ID and L. It equals the first cut's netlist except for Mstkp1, which is one 5 nm grid step narrower (0.935 um). The netlist gives every W, L, finger count and unit count, so the sizes are not repeated here. The guide "Sizing opamp1 with celdra size" describes the tool and its predictions.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Nominal
     - Use
   * - vdd, vss
     - supply
     - 1.2 V, 0 V
     -
   * - inp, inn
     - input
     - 0.30 V common mode
     - differential input
   * - outp, outn
     - output
     - vdd/2 common mode
     - differential output, inp drives outp in phase
   * - vcm
     - input
     - vdd/2
     - output common-mode reference
   * - ibias
     - input
     - 0.5 uA sunk by an external source
     - reference current into the diode XMref
   * - phi1, phi2
     - input
     - 0 V or vdd, 3.2 MHz, non-overlapping
     - CMFB clocks
   * - vf
     - inner net
     -
     - CMFB control node, labelled in the top cell

Circuit
-------

Every current comes from ibias through two mirror families built from unit fingers, because the kit's narrow-width effect spoils a mirror whose devices have different finger widths (in an early run a 1 um reference against a 5.5 um sink gave 14.7 times the current instead of 11 times). The PMOS family uses fingers of 2 um by 4 um at 0.25 uA each. XMref has two, the fixed tail XMtail has thirteen (3.25 uA), each summing source XMsrc has five (1.25 uA), and the feeds of the NMOS reference, the NMOS stack, the NMOS cascode bias and the CMFB replica have one each. The NMOS family uses fingers of 1 um by 4 um. XMrefn has one and each sink XMsink has fourteen (3.5 uA).

The CMFB control XMcm drives the diode XMcmd, which XMtailcm mirrors four times into the tail. The loop sets the tail so that the sinks balance the sources, tail = 2 (Isink - Isrc) = 4.5 uA, which needs 1.25 uA from XMtailcm. XMcm then carries about the 0.25 uA of the replica XMcmr, so Vf sits near Vb and the clocked common mode near vcm.

The cascode gates come from two-transistor stacks. The upper device of each stack is matched in current density to its cascode, and the lower device is wide, so the sink's VDS (node F) equals the Vgs of XMbcn2 and the source's VSD equals the Vsg of XMbcp2. XMbcp1 is drawn at a quarter of the cascode's current density, which lifts node G by about 40 mV.

The class-AB loops follow Vgs(XMstkn1) + Vgs(XMstkn2) = Vgs(XMabn) + Vgs(XMoutn) and the PMOS twin. The summing current is 1.25 uA a side, two and a half times the plan's 0.5 uA, because the gm of the cascodes sets the pole of node F, which the extracted wiring loads. The stack ratios were then set for a quiescent current Iq near 4.2 uA a side.

The CMFB switches at the outputs and at vcm are transmission gates, clocked by two inverters in the cell. A switch made of an NMOS alone cannot pass a high output at slow, cold, 1.08 V (see Second review in the design review table), while the vb and vf plates sit near 0.25 V, where an NMOS switch conducts.

Each Miller branch is one cap_cmim of 15.6 um by 15.6 um in series with four straight rppd segments of 0.5 um by 44 um. Every segment is a straight resistor, because the kit's LVS adds at least one width to a bent resistor that no PCell drew.

Hand calculation
----------------

The hand calculation uses the kit's capacitor density (1.5 fF/um2 plus 40 aF/um of edge), the rppd sheet (260 Ohm per square, 35 Ohm um per head) and the gm and gds of each device at its own bias, from an ngspice operating point of the schematic at tt.

.. list-table::
   :header-rows: 1

   * - Figure
     - Hand calculation
     - Value at tt
   * - Cc, one output (two branches)
     - 2 (15.6 um)2 1.5 fF/um2 plus edges
     - 735 fF
   * - Rz, one branch
     - 4 (260 Ohm 44 um / 0.506 um + 140 Ohm)
     - 91 kOhm
   * - gm1
     - input device at 2.15 uA, gm/ID 22 per volt
     - 47.7 uS
   * - gm1 / (2 pi Cc)
     - Miller estimate of the unity-gain frequency
     - 10.3 MHz
   * - gm2
     - gm(XMoutp) + gm(XMoutn) at Iq = 4.2 uA
     - 144 uS
   * - p2
     - gm2 / (2 pi (1 pF + Cfix + Csw))
     - 20.0 MHz
   * - Miller zero
     - 1 / (2 pi Rz Cc/2)
     - 4.8 MHz
   * - first-stage gain
     - gm1 times (gm/gds of XMcn times rds of XMsink and XMin) in parallel with (gm/gds of XMcp times rds of XMsrc)
     - 351 (50.9 dB)
   * - second-stage gain
     - gm2 / (gds(XMoutp) + gds(XMoutn))
     - 48.4 (33.7 dB)
   * - DC gain
     - product of the two stages
     - 84.6 dB
   * - supply current
     - 0.5 (reference) + 7 x 0.25 (bias feeds, stack sinks and CMFB control) + 4.5 (tail) + 2.5 (summing) + 2 x 4.0 (output at the planned Iq)
     - 17.25 uA
   * - slew rate, one output
     - the smaller of 2 Iab / Cc and tail / Cc
     - 3.4 V/us
   * - settling, slewing plus seven time constants
     - 0.15 V at 3.4 V/us, then 7 / (2 pi 0.88 x 29 MHz)
     - 44 ns + 44 ns = 88 ns

The Miller zero lies below p2 and below the Miller estimate of the unity-gain frequency. Above the zero each Miller branch acts as Rz more than as Cc, so the measured unity-gain frequency lies well above gm1 / (2 pi Cc) and follows gm2 as much as gm1. This regime makes the unity-gain frequency depend on temperature twice, through gm1 and gm2 (both in weak or moderate inversion at a fixed bias current), so it spans 20 to 35 MHz over the corners, and it leaves a slow pole-zero doublet near the zero. The doublet's time constant (33 ns) is why the settling time comes out near 250 ns instead of the 88 ns of the estimate above, which counts only slewing and the main pole.

Figures
-------

The schematic figures were printed by ``signoff sim signoff/opamp1.toml BENCH --schematic`` and the extracted figures by ``signoff run signoff/opamp1.toml``, both on this netlist and layout, run on 2026-12-23. The extracted netlist has the wiring capacitance of the layout (parasitics "c").

.. list-table::
   :header-rows: 1

   * - Figure
     - Row limit
     - Hand (tt)
     - Schematic tt / ss_hot / ff_cold
     - Extracted tt / ss_hot / ff_cold
   * - ac.gain_db
     - at least 70
     - 84.6
     - 91.6 / 88.1 / 95.3
     - 91.6 / 88.1 / 95.3
   * - ac.gbw_mhz
     - at least 20
     - 10.3 (Miller estimate)
     - 29.1 / 21.6 / 39.2
     - 26.3 / 20.1 / 35.3
   * - ac.pm_deg
     - at least 55
     -
     - 69.2 / 79.7 / 57.1
     - 67.4 / 77.8 / 55.4
   * - op.supply_ua at 1.2 V
     - at most 20
     - 17.25
     - 17.5 / 17.9 / 16.6
     - 17.5 / 17.9 / 16.6
   * - op.supply_ua, mean plus 3 sigma, 50 samples at tt
     - at most 20
     -
     - 19.7
     - 19.5
   * - offset.offset_mv, 3 sigma, 50 samples at tt
     - within 6 of zero
     -
     - -2.9 to 2.9
     - -3.5 to 3.2
   * - settle.settle_ns
     - at most 156
     - 88
     - 241 / 268 / 199
     - 248 / 272 / 203
   * - noise.noise_uvrms (stretch)
     - at most 20
     -
     - 20.7 / 23.7 / 17.2
     - 20.7 / 23.7 / 17.2
   * - ac.servo_drop_mv and noise.servo_drop_mv
     - within 1 of zero
     - 0
     - 0
     - 0
     - 0
   * - cmtransfer.vf_gap_mv
     - within 5 of zero
     - 0
     - 0
     - 0
     - 0
   * - cmclk.cm_error_mv
     - within 50 of zero
     -
     - -5.4 / -9.3 / 0.9
     - -12.9 / -13.2 / -10.9
   * - opamp1.area_um2 (stretch)
     - none
     -
     -
     - 14572

The hand calculation of the DC gain lies 7 dB under the simulated 91.6 dB, and that of the supply current 0.3 uA under the simulated 17.5 uA. The unity-gain frequency is not predicted by the one-pole estimate, for the reason given above. Every differential output of the 50 mismatch samples of the op bench stayed within 2.9 mV of zero. The settling row is missed at every corner and stays on the pending list.

In the first layout the folded nodes f1 and f2 carried 97 fF and 69 fF of wiring, and the extracted phase margin fell to 35 degrees at ff_cold. The layout now keeps each half's input device, cascode and sink in adjacent rows and gives the sensitive nets quiet tracks, which brought f1 and f2 to 18 fF and x1 to y2 to 10 to 12 fF (see the layout guide).

Headroom
--------

Every device is saturated at the three corners of the specification, but the margin of VDS above VDSsat is below the 50 mV that the plan asks for on a few devices. These figures come from ngspice operating points of the schematic.

.. list-table::
   :header-rows: 1

   * - Device
     - tt
     - ss_hot
     - ff_cold
   * - XMcn1, XMcn2 (NMOS cascode)
     - 33 mV
     - 40 mV
     - 24 mV
   * - XMcp1, XMcp2 (PMOS cascode)
     - 41 mV
     - 47 mV
     - 36 mV
   * - XMsink1, XMsink2
     - more than 50 mV
     - 25 mV
     - more than 50 mV
   * - XMbcn2 (cascode bias stack)
     - more than 50 mV
     - 45 mV
     - more than 50 mV

A single operating-point run of each crossing on the schematic shows where the first cut breaks. At ff, 85 C, 1.08 V node F falls to 0.09 V, so the sinks sit 61 mV inside triode and the sources 13 mV. At ss, -40 C, 1.08 V every device stays saturated, with 11 mV of margin on the NMOS cascodes. The sizing engine's headroom check is meant to refuse such a sizing.

Crossings
---------

The specification's ranges allow four crossings beyond its three corners. ``make crossings`` runs every bench on the extracted netlist at all seven, with the sampled rows repeated at the crossings, and writes reports/opamp1_crossings.md. The table below is taken from that report, made by ``make crossings`` at commit 1456960 (its spec check took 1895 s on six cores, most of it in 257 start-up runs of five starts each). A sampled row gives its worst sample, or its mean plus or minus three sigma, over 50 samples.

.. list-table::
   :header-rows: 1

   * - Figure
     - Row limit
     - ss_cold_low
     - ff_hot_low
     - ss_passives_bcs
     - ff_passives_wcs
   * - ac.gain_db
     - at least 70
     - 95.2
     - 72.3
     - 88.1
     - 95.3
   * - ac.gbw_mhz
     - at least 20
     - 32.8
     - 8.9 (missed)
     - 14.3 (missed)
     - 40.7
   * - ac.pm_deg
     - at least 55
     - 50.1 (missed)
     - 99.6
     - 87.8
     - 39.4 (missed)
   * - settle.settle_ns
     - at most 156
     - 256.9 (missed)
     - not printed (missed)
     - 209.7 (missed)
     - 263.8 (missed)
   * - op.supply_ua at 1.2 V
     - at most 20
     - 15.1
     - 19.0
     - 17.9
     - 16.6
   * - op.supply_ua at 1.2 V, mean plus 3 sigma
     - at most 20
     - 17.2
     - 20.8 (missed)
     - 19.6
     - 18.9
   * - offset.offset_mv, 3 sigma
     - within 6 of zero
     - -3.5
     - -4.5
     - -3.5
     - -3.5
   * - op.out_cm_error_mv, every sample
     - within 10 of zero
     - -1.9
     - -7.6
     - -3.1
     - -3.1
   * - ac.servo_drop_mv and noise.servo_drop_mv
     - within 1 of zero
     - 0
     - 0
     - 0
     - 0
   * - cmtransfer.vf_gap_mv
     - within 5 of zero
     - 0
     - 0
     - 0
     - 0
   * - cmclk.cm_error_mv
     - within 50 of zero
     - 2.0
     - -65.4 (missed)
     - -13.5
     - -10.8
   * - startup.cm_error_mv
     - within 50 of zero
     - -1.1
     - -64.8 (missed)
     - -13.4
     - -9.6
   * - startup.cm_error_mv, every sample
     - within 50 of zero
     - 30.6
     - -450 (missed)
     - -35.6
     - -28.6
   * - noise.noise_uvrms (stretch)
     - at most 20
     - 18.4
     - 24.1
     - 23.7
     - 17.2

Every miss at a crossing is listed in signoff/pending with its figure. At the three corners of the specification the run gave the same figures as the CI run at commit 54e7426, apart from the rows and start-up starts added since. The misses follow the design review. At ff_hot_low the sinks leave saturation, so the unity-gain frequency, the clocked and start-up common mode and the supply spread all fail, and the settle bench prints no settling time because the common mode before the step lies outside its band. With the passives against the transistors the crossover moves with Rz (R15 of the design review). In the run at commit f26db74 one mismatch sample of the op bench at ss_cold_low reported both outputs near 0 V (R18). That point came from ngspice's transient operating point (R24), and with the op bench of commit 1456960 every sample there converges directly (see Operating point). The supply spread at ss_cold_low fell from 18.5 to 17.2 uA with it, because that sample no longer counts its false 11.3 uA.

Start-up
--------

The start-up bench (benches/startup.sp) ramps vdd from 0 V in 1 us with the clocks running, and the reference current follows the ramp 0.5 us later. It starts five times from the states in the table below, and reads the output common mode and the differential output over the 21st clock cycle after the reference has settled. Each hold is applied through a bench switch (1 kOhm on vf, 10 Ohm on each output) that opens to 1 TOhm 10 ns after the ramp ends. A held output moves by less than 10 mV while the output stage drives up to 0.9 mA into it. Resistors of 10 MOhm close a differential gain of -1, so the differential output shows whether one half has latched.

.. list-table::
   :header-rows: 1

   * - Start
     - State until the supply ramp ends
   * - 1
     - every node at 0 V
   * - 2
     - vf held at vdd
   * - 3
     - vf held at 0 V
   * - 4
     - outp and outn held at 0 V
   * - 5
     - outp and outn held at vdd

From every start the output common mode dips towards 0 V about 1 us after the ramp and is back within 50 mV of vcm by 4 us, except at ff_hot_low, so the five starts reach the same state before the reading. At the three corners of the specification the cell comes up within 13.3 mV of vcm from every start, and the 50 mismatch samples at tt lie between -32.8 and 19.8 mV from each of the five starts (``signoff sim signoff/opamp1.toml startup --corner tt`` with the bench of commit 1456960, whose worst sample, -32.77 mV, the crossing run at that commit repeats). At ff_hot_low every start reads -64.8 mV, the listed miss of the clocked common mode there. In sample 18 at that corner the outputs are still rising from near 0 V during the reading (-445.7 and -446.4 mV from starts 4 and 5) and settle 147 mV below vcm after about 20 us, so the level it settles at fails the row too.

The planted patch tests/faults/startup_cmfb_latch.patch adds a PMOS that pulls the CMFB mirror node pcm down while outp sits low. In a scratch copy with the patch, its layout passed signoff's DRC, LVS and extraction, and ``signoff sim signoff/opamp1.toml startup`` on the extracted netlist gave -599.9, -539.9 and -659.9 mV at tt, ss_hot and ff_cold from the three starts of that time, which fails startup_cm. The patched cell has a true second state there: the op bench of commit 1456960, which has no transient-op fallback, converges directly to it (op_cm -600, -540 and -660 mV at tt, ss_hot and ff_cold, with the servo's vf pinned at 0 V).

Operating point
---------------

The switched-capacitor CMFB has no DC path while its clocks are held (phi2 high), so every DC and AC bench drives vf from a behavioural servo on the output common mode. The op and offset benches run no AC analysis, so their servo and their differential loop act directly, and they switch off ngspice's transient operating point (``optran 1 1 1 0 10u 0``). A point that direct iteration, gmin stepping and source stepping cannot reach then voids the run instead of standing for the cell's state. The ac and noise benches need the common-mode loop open in their band, so they keep the servo's 1 MH inductor, which is a short at DC. They run an op analysis first and print the voltage across the inductor (servo_drop_mv). Rows servo_drop and servo_drop_noise hold it within 1 mV at every corner, because a point at equilibrium carries none.

An earlier version of this guide said that the first cut had a second DC state with its outputs near 0 V, also at tt. That rested on op bench runs whose point came from ngspice's transient operating point (R24 of the design review). The log of each showed gmin and source stepping failing and then "Transient op finished successfully", and the point held 340 mV across the servo's inductor. No second state of the cell has been found. With vf forced, the output common mode crosses vcm once, at the same vf in both sweep directions (see the next section), and the op bench of commit 1456960 converges directly in all 50 samples at ss_cold_low, where sample 40 gave -513.4 mV before (worst out_cm_error -1.86 mV, ``signoff sim`` of the op bench at ss_cold_low, 1.08 V, on the extracted netlist).

The test deck tests/cases/servo_fallback_op.sp keeps the first cut's op bench with its inductor and the servo gain raised from 200 to 2000, and prints the voltage across the inductor as servo_drop_mv. ``make scratch`` runs it in a copy of the project in place of benches/ac.sp, with ``signoff sim signoff/opamp1_crossings.toml ac --corner ss_cold_low`` on the extracted netlist. At commit 1456960 the run's log shows the transient-op fallback, and signoff reported servo_drop missed at -340.2 mV (out_cm_error -527.3 mV, 12.76 uA of supply). The same deck at the corners of the specification gave 0 mV at tt and ss_hot and -614.2 mV at ff_cold, where it also fell back. On the schematic netlist at ss_cold_low it converged directly (0 mV), so the deck reproduces the fallback only after extraction.

Common-mode transfer
--------------------

The cmtransfer bench (benches/cmtransfer.sp) checks that the CMFB mirror has a single static transfer. vf is forced and swept from 0 V to vdd and back, with the clocks held and the same differential DC loop as the op bench. Each direction is one DC sweep, so every point starts from the one before and a hysteresis branch would show. Two coarse sweeps in 5 mV steps find each crossing, and each fine sweep then steps by 20 uV there, widening towards the rails. The bench prints the vf at which the output common mode crosses vcm in each direction (vf_up_v, vf_down_v), and the row cm_transfer holds their difference (vf_gap_mv) within 5 mV at every corner. The transfer is steep, because the output common mode moves by about 0.85 V within 0.1 mV of vf at tt.

.. list-table:: Crossings of the common-mode transfer on the extracted netlist (``signoff sim``, benches of commit 1456960)
   :header-rows: 1

   * - Corner
     - Upward crossing (V)
     - Downward crossing (V)
   * - tt
     - 0.24144
     - 0.24144
   * - ss_hot
     - 0.24654
     - 0.24654
   * - ff_cold
     - 0.24144
     - 0.24144
   * - ss_cold_low
     - 0.34005
     - 0.34005
   * - ff_hot_low
     - 0.11263
     - 0.11263
   * - ss_passives_bcs
     - 0.24654
     - 0.24654
   * - ff_passives_wcs
     - 0.24144
     - 0.24144

Note that ff_cold and tt share their crossing to five digits by coincidence (0.240775 V at ff, -39 C against 0.240680 V at tt, 28 C on the schematic). The op bench's servo holds the cell at the same vf (servo_vf_v 0.24144 V at tt), and tests/cmtransfer.test runs both benches on the schematic at tt and holds each crossing within 5 mV of servo_vf_v, which catches a swapped sweep direction or a crossing read at the wrong level.

.. figure:: figures/cm_transfer_tt.png

   Output common mode minus vcm against the forced vf, at tt on the schematic netlist, with vf swept up and then down. The close-up on the right is centred on the upward crossing. Drawn by doc/figures/cm_transfer.tcl (``make doc/figures/cm_transfer_tt.png``).

When a point of a sweep does not converge, ngspice solves it again from scratch with gmin or source stepping, which gives a true operating point (this happened at ss_cold_low in both fine sweeps). In a cell with a single equilibrium such a restart cannot open a gap, but inside a bistable region it could land on either branch, so the bench can understate a hysteresis.

The planted patch tests/faults/cmfb_hysteresis.patch adds a weak PMOS (W 0.15 um, L 14 um) from pcm to vss with its gate on outp, which draws current from pcm while the outputs sit low. ``make scratch`` runs ``signoff sim signoff/opamp1.toml cmtransfer --corner tt`` on a patched copy of the project, whose layout is rebuilt with the device. At commit 1456960 the downward crossing moved to 0.2278 V and the row cm_transfer was missed by 13.66 mV on the extracted netlist (13.64 mV on the schematic). At ss_hot the gap is 2.57 mV and at ff_cold 60.69 mV. The patch is not a fault entry of the configuration, because the specification names no such fault.

Settling closure attempts
-------------------------

The settling row is still missed by the first cut, which stays the signed-off sizing. Three new compensations were tried, each sized by ``celdra size`` from an intent in designs/opamp1/study. The predictions below come from ``bin/celdra size opamp1 -intent designs/opamp1/study/NAME.tcl -out build/study -pending FILE``, where FILE is an empty pending list, so the tool prints its table and then refuses the sizing. Figures are given at tt / ss_hot / ff_cold. cm_pm_int_deg is the phase margin of the common-mode loop at the settle bench's common-mode load (each output loaded by CI to its held input, see "Sizing opamp1 with celdra size").

.. list-table::
   :header-rows: 1

   * - Attempt (intent)
     - Intent
     - Predicted gbw MHz / pm deg
     - Predicted cm_pm_int_deg
     - Measured
     - Why it fell short
   * - 1 (attempt1_low_gm1)
     - Tail 3 uA and Iab 1.5 uA, so both halves slew alike. Cc 174 fF from gm1/Cc, zero at the output pole.
     - 29.5 / 23.0 / 38.1 and 41.0 / 46.3 / 34.7
     - 11.4 / 17.0 / 4.7
     - not built
     - With the zero on the output pole, the next pole is 1/(2 pi Rz/2 C1), about the zero times Cc/C1. X and Y carry 58 to 80 fF (C1), so with Cc under 200 fF that pole falls near the crossover.
   * - 2 (attempt2_zero_at_pole)
     - First-cut bias, Cc 299 fF from gm1/Cc, zero at 0.8 times the output pole, Mabn at L = 1 um.
     - 29.7 / 22.8 / 39.1 and 57.5 / 63.1 / 50.3
     - 25.7 / 31.3 / 18.9
     - Settle bench on the schematic: 211 / 141 / 171 ns. With Iab raised to 2.25 uA for equal slew (attempt2b_symmetric_slew): 198 / 94 / 149 ns at a supply of 22.0 uA at mean plus three sigma (predicted).
     - The settle bench holds the integrator's input common mode, so each output sees CI as common-mode load. The common-mode loop rings slowly at that load (R26 of the design review), and the common-mode motion leaks into the differential output by about 0.4 mV for 40 mV, past the 0.3 mV band. The phase margin at ff_cold misses too.
   * - 3 (attempt3_low_cmfb_gain, then attempt3_closure_candidate)
     - Attempt 2 with XMtailcm drawn for 0.5 uA instead of 1 uA, which halves the CMFB mirror gain. The closure candidate adds XMoutn at L = 0.5 um with its NMOS stack at L = 4 um, XMabp at L = 0.5 um, the zero at 0.9 times the output pole, Cc 279 fF for 22 MHz at ss_hot and Iq 3.4 uA.
     - Candidate: 25.8 / 22.0 / 29.0 and 62.5 / 66.3 / 57.7
     - Candidate: 41.2 / 46.4 / 33.4
     - Candidate on the schematic: settle 94.1 / 112.2 / 76.3 ns, gbw 25.8 / 22.0 / 29.1 MHz, pm 64.6 / 69.5 / 59.1 deg. After extraction (``signoff run`` on the candidate): gbw 23.9 / 20.6 / 26.9 MHz, pm 58.2 / 63.4 / 53.0 deg, settle_ns 280 (never inside the band), cm_clocked -54 to -74 mV, and mismatch sample 42 at tt latched with both outputs at 0 V (op_cm_mismatch -599 mV).
     - On the schematic every row of the three corners is met with settling margins of 44 to 80 ns. The layout's wiring (33 fF on g1, 18 fF on f1) costs 6.1 degrees of phase margin at ff_cold, the clock lines couple 1.6 to 2.2 fF into g1 and g2 and 0.3 to 0.6 fF into the outputs, unequally between the halves, so each clock edge moves the differential output by 2 to 4 mV, and the CMFB needs only 0.6 uA from its mirror at tt, so a mismatch sample can ask for less than zero and latch (R27 to R29).
   * - 3, continued (attempt3_cmfb_balanced with the layout patch attempt3_quiet_nets.patch)
     - The candidate with the sinks at 3.5 uA and XMtailcm drawn for 1 uA, so that the CMFB gives 1.1 uA at tt, and XMcm and XMcmr at a gm/ID of 12 and L = 4 um, which keeps the CMFB loop gain low. The zero sits at 0.8 times the output pole. The layout keeps a free track beside g1, g2, vf and the four CMFB switch plates.
     - 26.0 / 22.0 / 29.3 and 66.7 / 70.5 / 61.8
     - 41.6 / 47.2 / 33.8
     - After extraction (``signoff run``): gbw 24.5 / 21.0 / 27.7 MHz, pm 63.8 / 68.9 / 58.5 deg, settle 171.0 / 175.4 / 169.1 ns, cm_clocked -29.8 / -20.8 / -36.4 mV, op_cm_mismatch met, startup_cm_mismatch -71.1 mV (sample 28, 25 of 250 starts outside 50 mV). With the four clock nets given free tracks as well, settle stayed at 170.9 ns at tt and 176.0 ns at ss_hot.
     - The free tracks cut the coupling of the clocks into g1, g2 and the switch plates to under 0.25 fF, and the CMFB balance removed the latch. Each output still couples about 0.34 fF to the inverted clock of its own half (phi1b at outp, phi2b at outn), so the phi2 and phi1 edges 135 and 156 ns after the step move the differential output by 0.3 to 1 mV. The lower CMFB gain widens the start-up common-mode error over the mismatch samples.

The settle bench figures of attempts 2 and 2b were measured on netlists that a scratch copy of the tool wrote with its refusal switched off, from tables without the 0.25 um finger (see below), so they can differ from a sizing by the committed tool by a few percent. Those of the closure candidate and its continuation were measured on the netlist that the committed tool wrote from the study intent, with the bench decks of ``celdra compare`` and with ``signoff run`` after extraction, the continuation with the layout patch applied to a copy of the project.

Attempt 3 is the best of the three. Its continuation settles in 169 to 176 ns after extraction, the best figure of the row so far, and meets every other row of the three corners except startup_cm_mismatch. What is left lies in the layout (the clock coupling into the outputs) and in the CMFB gain at start-up, not in the compensation. The first cut stays the signed-off sizing because the continuation misses startup_cm_mismatch, which the first cut meets.

Attempt 3 also showed that the gm/ID tables, whose narrowest finger was 0.5 um, put Iq 20 to 46 % above ngspice at ff_cold and ff_hot_low when the stack devices were 0.19 to 0.3 um wide. The tables now have a 0.25 um finger, and with it the predicted Iq of the candidate lay within 1 % of ngspice at five corners.

A compensation through the cascode nodes (Cc/2 from each output to F and to G, no Rz) was tried in the nodal model only, with the first-cut bias and the tail lowered to 3.5, 3 and 2.5 uA. It ran in a scratch copy of the tool whose netlist table had the Miller capacitors moved, and predicted a phase margin of 27 to 35 degrees at ff_cold and a common-mode loop margin of 19 to 49 degrees there, because the cascodes carry only Iab and their gm sets a pole near gm(XMcn)/Cc. It was not written into a plan or built.
