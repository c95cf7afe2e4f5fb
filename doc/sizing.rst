Sizing opamp1 with celdra size
==============================

``bin/celdra size opamp1`` turns the design intent of opamp1 into its SPICE netlist and predicts the DC state of that netlist at every corner and crossing of the specification. It reads three inputs.

==================================  ====================================================================
input                               contents
==================================  ====================================================================
designs/opamp1/intent.tcl           gm/ID and L of each device group, the currents, the class-AB split, Cc, Rz and the CMFB capacitors
signoff/opamp1.limits.toml          the corners of the specification; the 16 crossings are added by the tool
build/tables                        the gm/ID tables at six finger widths and the Pelgrom coefficients
==================================  ====================================================================

It sizes every device, predicts the DC state, the small-signal response, slew, settling and noise of that netlist at every corner and crossing, and judges the predictions against the rows of the specification. It writes designs/opamp1/opamp1.spice and designs/opamp1/predicted.tsv, or the folder given with ``-out``. Both files name their generator in their first line. Nothing is written when a step fails, and both files are replaced together.

The design intent
-----------------

The intent is a Tcl file that is read in a safe interpreter, so it can hold only these commands.

=================================================  ===========================================================
command                                            meaning
=================================================  ===========================================================
``current NAME VALUE``                             ibias, the mirror unit, the fixed tail, the nominal CMFB tail, the summing-branch current src, the sink current and the intended Iq
``split VALUE``                                    share of src that flows in Mabn at the typical corner
``input_cm VALUE``                                 input common mode of the op bench
``group NAME -gmid G -l L ?-long {D K ...}?``      a mirror family, drawn in unit fingers that each carry the mirror unit, with the devices D drawn K times as long
``group NAME -gmid G -l L ?-fingers N? ?-m M?``    a device group sized from its gm/ID at its own current
``group NAME -l L``                                a stack device whose width closes a translinear loop (stkn2, stkp1)
``group NAME -w W -l L``                           a switch or a clock inverter of fixed size
``capacitor NAME VALUE``                           Cc of one output (both branches), Cfix, Csw or Cvf
``resistor rz VALUE -w W``                         Rz of one branch, drawn as four rppd segments
``capacitor cc -gbw F -corner NAME``               Cc sized so that the predicted unity-gain frequency at 1 pF is F at that corner
``resistor rz -zero R -w W``                       Rz sized so that the Miller zero lies at R times the output pole at 1 pF at the typical corner
=================================================  ===========================================================

An unknown group, a missing group or current, a value that is not a number, a value given together with a rule and a file that is not Tcl each stop the tool with a message that names the file and the line.

``capacitor cvf VALUE`` is the only optional entry. It draws a divider from vf to vss as two capacitors of half the value, XCvf1 and XCvf2, one on each side of the axis, and an intent without it draws none. In the switched-capacitor steady state a capacitor on vf carries no charge, so the divider leaves vf - vb alone and cuts the gain of the common-mode loop by Cfix + Csw over Cfix + Csw + Cvf at each output.

``-long {XMrefn 2}`` draws a device of the family at K times the unit's L with K times its fingers, so its area grows K squared. A device that is no member of the family, a factor that is not a whole number of at least 2, a device named twice and an L past the tables' 10 um each stop the tool. At one W/L a longer channel carries a different current, so the tool widens the long device's fingers until, at the unit's gate voltage at the typical corner, it carries its units. In the committed intent XMrefn and XMpn are drawn long with a factor of 2, because their threshold errors move both sinks and set most of the spread of vf - vb.

Sizing
------

Each width follows from the gm/ID, L and current of its group at the typical corner, at the device's own VDS and VSB. The tool solves the DC state, sizes again at the solved operating points and repeats this four times. Matched devices of a group get one width, taken at the group's reference device. A mirror family gets one unit finger, and each of its devices has as many fingers as it carries units, so a current that is no whole number of units is refused.

The stack devices Mstkn2 and Mstkp1 are not given a gm/ID. Their width is the one that closes the loop Vgs(Moutn) + Vgs(Mabn) = Vgs(Mstkn1) + Vgs(Mstkn2), and its PMOS twin, at the intended Iq and the stack currents that the mirrors really give.

Finger widths are rounded to the 5 nm grid, and to 10 nm under 0.5 um, because the layout draws a narrower finger on the 10 nm grid (a finger of 0.445 um came out as 0.45 um and failed LVS). The current density of the kit's devices depends on the finger width by up to a factor of two between 0.44 um and 6 um at ss and -40 C, so every lookup interpolates between tables at finger widths of 0.25, 0.5, 1, 2, 4 and 8 um. A finger outside that range takes the nearest table.

DC state
--------

At each corner the tool solves the bias branches (the reference, the cascode-bias and class-AB stacks, the CMFB replica), then each half of the summing stage with its class-AB control and output stage, and then the tail. The outputs are held at vdd/2 and the inputs at the input common mode, as in the op bench. The CMFB part of the tail is what balances the sinks against the sources, and vf - vb, the clocked common-mode error, follows from the current that Mcm must carry. The supply current is given at the corner's own supply and at 1.2 V, where the supply rows of the specification are measured.

Mismatch
--------

The mismatch spread of Iq, of the supply current and of vf - vb comes from the sensitivity of the solved state to a 1 mV threshold step of each device, weighted by the device's Pelgrom sigma. A current-factor error acts as a threshold error of -dbeta/(gm/ID), so one solve a device serves all three figures. A device of half 1 stands for its twin in half 2 and counts twice in the supply current and in vf - vb. The spread is solved at 1.2 V, once for each transistor corner. The offset sigma adds the input pair, the sinks and the sources, each referred to the input through its gm.

In steady state the switched-capacitor CMFB holds the output common mode at vcm + vf - vb, so vf - vb is the static common-mode error. vf is the control voltage at which the current of XMcm, mirrored by XMcmd into XMtailcm, balances the sinks against the sources and the fixed tail. vb is the gate of the replica diode XMcmr, which XMpcmr feeds. A threshold error of the NMOS reference XMrefn moves both sinks, and the CMFB part of the tail must take up twice that change although it is far smaller than one sink (1.05 uA against 3.39 uA at tt for the first cut). XMrefn and the NMOS mirror feed XMpn therefore move vf - vb most.

At each transistor corner the tool prints the sigma of vf - vb and the five devices that move it most, in mV for a step of one sigma of that device, with the sign of the move for a larger threshold magnitude. A device of half 1 is printed for both halves. For the committed netlist at tt the line reads as follows (``bin/celdra size opamp1`` at commit 1813247, with the target misses of the next section listed in a scratch copy of signoff/pending).

.. code-block:: text

   size: vf - vb sigma at tt, 1.2 V: 11.95 mV; largest moves per sigma in mV: XMrefn +10.42, XMpn -3.48, XMcm +2.75, XMcmr -2.65, XMsink1 -1.54

The sigma of vf - vb is a first-order figure. tests/size.test holds it and the moves of XMcm, XMcmr and XMrefn to the closed form of the exponential law within a part in a thousand. tests/cm_static.test holds it to 50 supply samples of the committed netlist at tt with the tolerance of ``celdra compare``, and the samples spread wider than the prediction (see "Comparing the predictions of opamp1 with ngspice", Mismatch at tt).

Checks
------

The tool refuses a sizing in which a device that must stay saturated keeps less than 50 mV of VDS above VDSsat, in which the VDSsat of an output device at Iq exceeds the 0.15 V left for the output swing, or in which the CMFB cannot give the tail current it must add with vf within 50 mV of vb. The message names the device, the corner, the row of the headroom table and the shortfall. Diode-connected devices, switches and clock inverters are not checked.

A shortfall that is listed in signoff/pending as ``celdra:sizing:opamp1:headroom:CORNER:DEVICE`` (``:swing`` for the swing row) or ``celdra:sizing:opamp1:cmfb:CORNER`` is printed as a listed miss instead. A listed row that no longer falls short also stops the tool, so that its row is removed. The mirrored devices of half 2 share the row of half 1.

The tool also judges the design target of the static common-mode error. At every corner and crossing, vf - vb minus three sigma and vf - vb plus three sigma (cm_error_low_mv and cm_error_high_mv, see Predictions) must both lie within 35 mV of zero, which leaves 15 mV of the 50 mV band of the rows cm_clocked, startup_cm and startup_cm_mismatch for the clocked effects. A value exactly at 35 mV passes. A miss stops the tool unless it is listed as ``celdra:sizing:opamp1:target:CORNER:cm_static``, and a listed row that now holds stops it as well. A target row of any other name is refused as garbled. The design target also asks for a sigma under 10 mV, which the tool writes but does not judge.

The committed intent meets this target at every corner and crossing. ``bin/celdra size opamp1`` at commit de072a0, whose netlist is that of commit 18dc1b8, gave these figures in mV, and at commit 4adf339 the same figures and those of tt_hot and ss_passives_bcs_room_mid.

========================  =======  =====  =====================  =====================
corner                    vf - vb  sigma  vf - vb - 3 sigma      vf - vb + 3 sigma
========================  =======  =====  =====================  =====================
tt                        3.44     6.64   -16.48                 23.36
ss_hot                    11.54    6.42   -7.722                 30.8
ff_cold                   -7.865   6.87   -28.48                 12.75
ss_cold_low               -9.143   8.297  -34.03                 15.75
ff_hot_low                16.33    6.042  -1.794                 34.46
ss_passives_bcs           11.54    6.42   -7.722                 30.8
ff_passives_wcs           -7.865   6.87   -28.48                 12.75
ff_hot_mid                13.2     6.042  -4.924                 31.33
ff_hot_high               10.54    6.042  -7.583                 28.67
ff_hot_low_wcs            16.33    6.042  -1.794                 34.46
ff_hot_mid_wcs            13.2     6.042  -4.924                 31.33
ff_hot_high_wcs           10.54    6.042  -7.583                 28.67
ss_passives_bcs_room      1.261    7.105  -20.05                 22.58
ss_passives_bcs_cold      -9.143   8.297  -34.03                 15.75
ss_passives_bcs_mid       8.551    6.42   -10.71                 27.81
ff_passives_wcs_room      1.02     6.296  -17.87                 19.91
ff_passives_wcs_mid       -6.019   6.87   -26.63                 14.59
tt_hot                    11.06    6.227  -7.621                 29.74
ss_passives_bcs_room_mid  -1.607   7.105  -22.92                 19.71
========================  =======  =====  =====================  =====================

The first cut (designs/opamp1/study/first_cut.tcl) misses the target at every corner and crossing, with a sigma of 11.95 mV at tt (``bin/celdra size opamp1`` at commit 1813247 with the misses listed in a scratch copy of signoff/pending). The study intent designs/opamp1/study/attempt3_cmfb_balanced.tcl misses it by more. ``bin/celdra size opamp1 -intent designs/opamp1/study/attempt3_cmfb_balanced.tcl`` at commit 1813247 refuses it and predicts -0.51 mV with a sigma of 21.15 mV at tt (-63.96 to 62.94 mV at three sigma). Its largest moves per sigma there are XMrefn +18.83, XMpn -6.13, XMcm +3.58, XMcmr -3.50 and XMbcn1 +2.92 mV.

The committed intent is the adopted design of "opamp1 design". Its shortfalls are listed: the NMOS cascode at every corner and crossing (64 to 84 mV short), the PMOS stack sink and the class-AB devices at ss and 1.08 V at every temperature, the output swing of both output devices at 85 C at every process (and of Moutp at tt, at ff, 1.32 V, 27 C and at ss, 1.2 V, 27 C with bcs passives), the sinks at fast and hot (21 to 26 mV short), and Msrc at fast and hot and at tt, 85 C. The first cut's intent, which reproduces the first cut's netlist but for one grid step in XMstkp1, is designs/opamp1/study/first_cut.tcl.

Small-signal model
------------------

The small-signal figures come from a nodal model of the whole cell at each corner's own supply, solved by celdra/linear.tcl. Every transistor whose drain, gate or source carries signal enters with gm, gds and gmb from the tables at its own operating point, and with its gate-source, gate-drain and drain-bulk capacitances (cgg - cgd, cgd and cdd - cgd). The source-bulk junction of a device whose source is not its bulk is taken equal to its drain junction. Bias nets (vcn, vcp, vabn, vabp, nref, ibias and the supplies) are AC grounds. The signal nets are, for each half, F, Y, G, X, both Miller branch nodes and the output, and the shared nets tail, pcm and vf. The four rppd segments of each Miller resistor are lumped into one resistor with their substrate capacitance split over its ends. The MIM and rppd values follow the kit's corner parameters and temperature coefficients. The CMFB capacitors sit as phi2 holds them in the DC benches, with Csw in parallel with Cfix.

The model is driven in the configurations of the benches.

===============================  ===================================================================  ==============================================
configuration                    circuit                                                              figures
===============================  ===================================================================  ==============================================
open loop at 1 pF                ideal differential drive, 1 pF on each output                        dc_gain_db, gain1_db (input to Y), gain2_db, gbw_mhz, pm_deg
open loop, integrating load      1 pF plus CI in series with CS and the input pair's gate             gbw_int_mhz, pm_int_deg, load_int_pf
common-mode loop at 1 pF         the gate of Mcm driven by a 1 V source in series from vf,            cm_dc_gain_db, cm_gbw_mhz, cm_pm_deg
                                 1 pF on each output, both inputs held
common-mode loop with CI         as at 1 pF with the inputs free: CS = 1 pF from each input to        cm_gbw_int_mhz, cm_pm_int_deg
                                 AC ground, CI = 8 pF cross-coupled, 1 GOhm and 1 nS of
                                 common-mode hold on each input
first-integrator loop            CS = 1 pF to ground, CI = 8 pF cross-coupled, 1 pF on each output,   loop_dc_gain_db, loop_gbw_mhz, loop_pm_deg
                                 input common mode held, broken at the gates of the input pair
first integrator                 CS = 1 pF, CI = 8 pF cross-coupled, inputs free but for 1 GOhm       settle_ns, slewing_ns, linear_ns, settle_fall_ns
                                 and 1 nS of common-mode hold
noise                            every transistor's drain noise and every resistor's thermal noise    noise_uvrms, noise_share_pct.DEVICE
===============================  ===================================================================  ==============================================

The DC gain, unity-gain frequency and phase margin are read from the response with 20 points a decade from 1 Hz to 10 GHz. The phase is followed continuously from 1 Hz, and a response that is inverting at 1 Hz, that never crosses 0 dB or that crosses it more than once is refused. The common-mode loop with CI is read at its crossing alone, as described below. The common-mode loop gain is -v(vf)/v(vfg), where vfg is the gate of Mcm, which is how an injection between vf and the gate measures it.

During the step of the settle bench the inputs of the integrator float, as in its integrating phase. The bench's common-mode hold falls from 1 mS to 1 nS 27 ns before the step, and the DC loop's 1 GOhm resistors stay on the inputs. The common-mode loop with CI is the loop in this network. Each CS runs from its input to AC ground, because the source of its plate holds it, each CI from its input to the opposite output, and each input keeps 1 GOhm and the released hold of 1 nS. For the common mode each output then carries 1 pF plus CI in series with CS and the input, about 1.96 pF at tt, and the input common mode follows the output common mode by CI/(CI + CS + Cin), 0.880 at tt. The rising input common mode lifts the tail and cuts the tail current through the output conductance of XMtail and XMtailcm, which raises the output common mode further. Opened at the gate of XMcm, the loop therefore has a pole in the right half plane, its phase lies near 180 degrees from a few Hz to a few kHz, and the phase followed from 1 Hz reaches the crossing a whole turn too high. The loop is therefore read at its crossing alone. The margin is 180 degrees plus the phase at the crossing, brought into (-180, 180], the angle between the loop gain there and -1. ``celdra compare`` reads its cmloop_int run the same way ("Comparing the predictions of opamp1 with ngspice", Common-mode loop at the integrating-phase load).

At commit 721094e (``bin/celdra size opamp1 -out build/size``) the committed netlist gave 2.293, 1.609 and 3.470 MHz and 83.98, 86.06 and 80.29 degrees at tt, ss_hot and ff_cold, against 2.297, 1.606 and 3.506 MHz and 89.67, 90.94 and 87.45 degrees at 1 pF. With the inputs held and CI to AC ground, the network of the earlier model, the same netlist gave 1.823, 1.342 and 2.560 MHz and 57.76, 62.34 and 51.69 degrees, so a bench that holds the input common mode through the step loads the common-mode loop far more than the integrator does. Note that a common-mode loop with little margin rings after the step of the settle bench, and the ringing leaks into the differential output and delays its settling.

The first-integrator loop is the integrator in its integrating phase with the sampling plates held, so CS runs from each input to AC ground. The gates of XMin1 and XMin2 are moved from inp and inn to gatep and gaten, and a source of 0.5 V between inp and gatep and one of -0.5 V between inn and gaten inject a differential 1 V there. The loop gain is -(v(inp) - v(inn))/(v(gatep) - v(gaten)), the voltage on the network side over the voltage on the gate side (Middlebrook's voltage injection). The gates load the network far less than the network drives them, so the injection gives the loop gain with the feedback factor CI/(CI + CS) where the loaded loop has CI/(CI + CS + Cin), Cin being the gate capacitance of one input device. The crossover therefore lies above that of the loaded loop by a fraction of about Cin/(CI + CS). At 1 Hz the loop gain is the open-loop gain times CI/(CI + CS), which tests/response.test holds within 0.1 dB at tt. loop_gbw_mhz is the crossover of the loop gain and loop_pm_deg its phase margin, read as for the open loop. The crossover of a one-pole op-amp of gm and Cc in this loop is beta gm/(2 pi Cc) with beta = CI/(CI + CS + Cin), and tests/response.test holds the model to it within 0.5 % without a gate capacitance and within Cin/(CI + CS) + 0.5 % with 120 fF at each gate.

The output pole p2 and the Miller zero are given for reference. Both branches of one output act as Cc in series with Rz/2, because X and Y move together in the signal band, so the zero lies at 1/(2 pi Cc (Rz/2 - 1/gm2)), with gm2 = gm(Moutn) + gm(Moutp). The output pole is gm2 Cc / (2 pi (C1 C2 + Cc (C1 + C2))), with C1 at X and Y together and C2 at the output, 1 pF included.

Slew and settling
-----------------

In the settle bench the step raises inp, so Min1 turns off. Mcn1 then carries Iab + tail/2 against Iab from Msrc1, and outp rises at tail/(2 Cc). Mcn2 would carry Iab - tail/2, so it cuts off once half the tail exceeds Iab, and outn falls at min(Iab, tail/2)/Cc. The differential output slews at the sum of both rates.

The falling step lowers inp and turns Min2 off, so by the same argument outn rises at tail/(2 Cc) and outp falls at min(Iab, tail/2)/Cc. Its figures carry the word fall.

==================  ========================  ==========================
step                rising (inp rises)        falling (inp falls)
==================  ========================  ==========================
outp                slew_outp_v_us, rises     slew_fall_outp_v_us, falls
outn                slew_outn_v_us, falls     slew_fall_outn_v_us, rises
common-mode jump    cm_jump_mv                cm_jump_fall_mv
settling            settle_ns                 settle_fall_ns
==================  ========================  ==========================

A rate is a magnitude in V/us. The falling step of the linear model is the rising one with the sign of the plate steps reversed, and it is computed with its own slewing. The two halves of the model are alike and the differential slew rate is the same on both steps, so settle_fall_ns equals settle_ns at every corner of the committed netlist.

The settling time is the slewing time plus linear settling. The linear part is the step response of the first integrator in the nodal model, computed with trapezoidal steps of 0.2 ns after two backward-Euler steps, to 560 ns. Where that response would move faster than the differential slew rate, the output is taken to slew until the slope of the linear response has fallen back to the rate, and the linear response carries on from there. The settling time ends at the last time the response lies outside 0.1 % of the step. For a single pole this gives the usual (V - SR tau)/SR + tau ln(SR tau/(0.001 V)), which tests/response.test holds within 0.1 % at 8 V/us for a 0.3 V step and a pole of 15 ns, and within 0.25 ns where the hand result is 155 ns and 157 ns. The settling row is judged at the slower of the two steps, so the 157 ns case is a predicted miss of the 156 ns row and the 155 ns case is not.

During the step the inputs of the model's integrator float as in the settle bench, with 1 GOhm and the released hold of 1 nS on each. The two halves of the model are alike, so the common mode and the difference do not couple, and the hold does not move the differential step. In its run at commit 721094e, tests/response.test gave 225.0725 ns for settle_ns and settle_fall_ns of the committed netlist at tt with the released hold and with a hold of 1 mS.

Note that the model leaves out what is not linear about the real step. The settle bench's 1 ns plate edge couples the input step into the outputs through CI, so the outputs first jump by about 1 V the wrong way and recover through the output stage, and the output common mode jumps (see Common-mode jump below). The clocked CMFB and the switch charge of the phi2 edge 135 ns after the step are not in the model either. With the first cut the prediction lies within 20 % of the settle bench at tt, ss_hot and ff_cold (reports/opamp1_compare.md). With Cc cut to 300 fF per output the model predicts 59 ns at tt, where the settle bench gives 217 ns, because the differential output drifts by 0.47 mV while the common mode recovers from its jump at the unequal operating points of the two halves.

Common-mode jump
~~~~~~~~~~~~~~~~

Within the 1 ns plate edge of the settle bench, CS carries the plate step onto the inputs (about +0.58 V on inp and -0.57 V on inn at tt), and each output follows its opposite input through CI the wrong way, outn to about 1.1 V and outp to about 0.1 V. The Miller capacitors take X and Y of each half with them, so the output stages pull the outputs back hard. In the first cut the PMOS pull-up (Moutp, 6 um by 0.25 um) is much stronger than the NMOS pull-down (Moutn, 2.2 um by 1 um), so outp recovers within about 8 ns and outn more slowly, and the output common mode peaks about 8 ns after the step. In the committed design the two output devices pull alike, so the common mode first dips by about 15 mV and then rises to a peak 25 to 35 ns after the step, while F of the steered half stays high and its NMOS cascode off. The common mode then decays with the common-mode loop. Slewing does not describe this, so the tool predicts the jump with a large-signal transient of its own model of the cell, which gives cm_jump_mv on the rising step and cm_jump_fall_mv on the falling one.

The transient runs the first integrator of the settle bench around the cell at the solved state of each corner.

==============  ======================================================================================
part            in the transient
==============  ======================================================================================
nodes           the signal nets of the small-signal model and every other net of a solved transistor
                but vdd and vss, with the plates sp and sn driven
held nets       vdd and vss at their solved voltages
transistors     every transistor of the solved state, with its drain current from the gm/ID tables at
                its own terminal voltages as the DC solver takes it (L, finger width, W and m of the
                device, vgs and vsb clamped to the table), drain and source swapped where vds is
                negative, and the triode current below under 0.05 V
gate charges    the gate and drain charge of every transistor from cgg, cgd and cdd of the tables, with
                the source taking the rest
capacitances    the junction capacitances cdb and csb of each transistor at its operating point, the MIM
                capacitors, the lumped rppd chains and the CMFB capacitors as phi2 holds them
bench           CS = 1 pF from each plate to its input, CI = 8 pF from each input to the opposite
                output, 1 pF on each output, 1 GOhm from each input to AC ground and the released
                1 nS common-mode hold
step            sp rises from 0 to 1.2 V and sn falls from 1.2 V to 0 in 1 ns, and the other way round
                on the falling step
==============  ======================================================================================

The bias nets (vabn, vabp, vcn, vcp, nref, ibias and the nets inside their stacks) are free, because the gates of the class-AB devices and the cascodes kick them during the step. They hang on diode-connected devices at the unit current of 0.25 uA, so in the settle bench vabn falls by 80 mV within 5 ns of the step at tt with the design adopted at commit 892a4f8, which takes the current of Mabn1 from 5.0 uA to 3.3 uA, and vcn rises by 30 mV during the edge.

Each transistor carries a gate charge and a drain charge that are functions of vgs, vds and vsb, and its source carries minus their sum, so charge is conserved and the capacitances follow the region of the device. The bulk carries no charge, as in the small-signal cell, which adds cgb to cgs.

* The gate charge is cgg integrated along vgs from vgs = 0, where it is the overlap charge that cgd gives integrated along vds.
* The drain charge at vds = 0 is minus the gate-drain capacitance of the channel integrated along vgs. At vds = 0 the channel couples the gate to drain and source alike, so this capacitance is (cgg - cgb)/2. cgb is cgg less both overlaps at vgs = 0, plus the change of cgg with vsb integrated along vgs, because dcgb/dvgs = dcgg/dvsb. It is held between cgd at 0.05 V and cgg/2.
* Above vds = 0 the drain charge is the channel's part of cdd (cdd less its value at vgs = 0, which holds the junction) integrated along vds. The drain of a saturated device therefore takes part of the gate's change (cdg), where cgd is little more than the overlap.
* The tables start at vds = 0.05 V. Between 0 and 0.05 V both charges change linearly, the gate charge with the mean of cgd at 0.05 V and of the channel's capacitance at 0 V, and the drain charge with the channel's cdd at 0.05 V.

Along vgs each charge is the cubic through its values and slopes at the grid points, and along vds and vsb it is interpolated linearly. Outside the vgs and vds grids the charges go on with the slope at the edge. In the input pair at tt the gate capacitance per width thereby grows from 5.9 nF/m at the operating point to about 12 nF/m in the steered device, which the edge drives into strong inversion, while in the other device it falls to 3.1 nF/m. tests/jump.test holds the gate charge's slope to the lookup's cgg within 1e-9 at grid points and the gate charge to the integral of cgg within 1e-6. It holds the derivatives of both charges to central differences, and a constant 1 uA into the gate of an NMOS and out of that of a PMOS to the times that the integral of cgg gives within 0.2 %. Against PSP at one point (half of the input pair, 7.52 um by 1 um, vsg = 0.45 V at tt) the charges give cgg = 77.6 fF against 76.3 fF, and cdg = 32.2 fF against 35.4 fF at vds = 0 and 15.7 fF against 19.8 fF at vds = 0.2 V, where the small-signal cell's cgd is under 5 fF (the run of tests/jump.test at commit f0e653f).

Under 0.05 V the drain current is the forward current less the reverse current of the channel, scaled to the table at 0.05 V, so I(vds) = I(0.05 V) (F(vgs, vsb) - F(vgs - vds, vsb + vds)) / (F(vgs, vsb) - F(vgs - 0.05 V, vsb + 0.05 V)), where F is the table current at vds = 0.6 V. This gives 1 - exp(-vds/Ut) in weak inversion and vds (vov - n vds/2) in strong inversion. A current that does not move with vgs keeps the linear scaling. The DC solver keeps the linear scaling, and no device of the design adopted at commit 892a4f8 or of the first cut sits under 0.065 V at any corner or crossing. In the run of tests/jump.test at commit f0e653f, XMcn1 at vgs = 0.366 V and vds = 0.020 V gave 3.102 uA against 3.242 uA from PSP (2.626 uA scaled linearly), and the input pair at vsg = 0.575 V and vds = 0.008 V gave 2.523 uA against 2.478 uA (2.179 uA).

The solved state is not an exact equilibrium of the whole cell, so a constant current at each node cancels its residual at the start, which also stands for the reference current into ibias. With the plates held, the cell then stays within 1 uV of its start (tests/jump.test). Each time step is solved by Newton iterations, whose updates are limited to 0.3 V and which end when no node moves by more than 1 uV plus 1e-4 of its voltage. The Jacobian is factored at the first iteration of a step and again after an update that shrank less than fourfold from the one before. The first step is backward Euler and every later one a second-order backward difference. The steps are 0.1 ns long through the edge. After it a step doubles, up to 1 ns, while no node moves by more than 10 mV in it, and it is halved where a node moves by more than 20 mV. A step in which Newton does not converge within 40 iterations is halved down to 0.1 ps, and then the tool stops with the time and the node that still moves. At commit 712accd, steps of half the length and half the change (``-step 0.05e-9 -change 0.01 -longest 0.5e-9``) gave +37.38 mV for the committed netlist at tt against +37.12 mV, and backward Euler throughout (``-method euler``) gave +36.45 mV.

The jump is the larger excursion of (outp + outn)/2 from its value at the start within 182.75 ns, the window of the bench's ring measurement, with its sign. It is positive where the common mode rises, and on a tie the excursion above is taken, as in ``celdra compare``.

Each transistor reads its current from an I-V surface, which is built once for each device and corner on the grid of its tables (vgs in 25 mV steps and the vds and vsb points). At a grid point the surface holds id_w blended over L and finger width as the lookup blends it there, linearly in log L and as a logarithm over the finger widths. Between grid points the logarithm is interpolated along vgs and the value along vds and vsb, and the Jacobian takes the partial derivatives of that interpolation. tests/jump.test holds the surface to the lookup within 1e-9 at grid points and within 0.1 % between them. It also holds the engine to closed forms. An RC network of 10 ns behind a 1 ns ramp follows its exponential within 1 mV of the 1 V step, an NMOS at a constant gate discharges 1 pF and a PMOS charges it at the times that the integral of their table currents gives within 0.1 %, the NMOS with its drain and source named the other way round gives the same waveform, and under 0.05 V a current exponential in vgs follows 1 - exp(-vds/Ut) within 1e-9.

``bin/celdra jump opamp1 -netlist FILE -intent FILE -corners LIST`` prints the jump of both steps of a netlist with the time of each peak. The compensation scan leaves the jump out.

The table compares the prediction with the settle bench, the deck of ``celdra compare``. The predictions were printed by ``bin/celdra jump opamp1`` at commit f0e653f with the netlist and the intent of each sizing, the benches were run with the deck of ``celdra compare`` at commit 892a4f8, which this change leaves as it was, and the bench of the design adopted at commit 892a4f8 at tt is that of tests/jump.test. The design adopted at 892a4f8 is designs/opamp1/opamp1.spice at commit 892a4f8, and the first cut is the netlist committed at d8369a7. The attempts are sized from their intents in designs/opamp1/study, and the last four from the intent of attempt 3 with the line of the group outn changed as given. Each cell gives the prediction, the bench and the error of ``celdra compare``, simulated less predicted over predicted. The model is symmetric, and on the falling step the bench gave the same jump to 0.3 mV for every sizing and corner, so the table gives the rising step.

==============================  ======================================  ======================================  ======================================
sizing                          tt (mV), predicted / bench / error      ss_hot (mV), predicted / bench / error  ff_cold (mV), predicted / bench / error
==============================  ======================================  ======================================  ======================================
adopted, 892a4f8                +37.12 / +39.23 / +5.7 %                +32.48 / +30.83 / -5.1 %                +28.94 / +39.17 / +35.3 %
first cut                       +133.2 / +129.5 / -2.8 %                +122.8 / +123.1 / +0.3 %                +130.9 / +121.9 / -6.9 %
attempt 3 (balanced CMFB)       +100.6 / +102.4 / +1.8 %                +101.6 / +103.4 / +1.8 %                +90.0 / +92.7 / +3.1 %
attempt 2b (symmetric slew)     +122.0 / +125.5 / +2.9 %                +118.3 / +121.6 / +2.8 %                +112.5 / +99.6 / -11.4 %
outn -gmid 15 -l 0.25u          +85.6 / +86.8 / +1.4 %                  +83.2 / +84.4 / +1.5 %                  +81.5 / +80.4 / -1.3 %
outn -gmid 18 -l 0.5u           +48.7 / +50.5 / +3.8 %                  +53.1 / +54.1 / +1.8 %                  +38.6 / +46.2 / +19.6 %
outn -gmid 18 -l 0.25u          +40.2 / +42.6 / +6.1 %                  +41.8 / +42.6 / +1.8 %                  +34.4 / +44.0 / +28.0 %
outn -gmid 21 -l 0.5u           +23.4 / +28.6 / +22.3 %                 +26.9 / +27.7 / +2.9 %                  +22.9 / +35.1 / +53.5 %
==============================  ======================================  ======================================  ======================================

Before the gate charges and the free bias nets (commit 892a4f8, the same netlists and benches) the errors were +38.6, +13.7 and +72.9 % for the design adopted at commit 892a4f8 and -6.2, -4.6 and -9.3 % for the first cut at tt, ss_hot and ff_cold, and the prediction for outn at a gm/ID of 21 at ff_cold had the wrong sign (-25.9 mV). No cell of the table is worse now.

The model leaves out the clocked CMFB. The step falls on a phi2 edge, and the bench measures its excursion from the mean common mode over 6.1 us to 6.4 us, in the phases before. With the plates held the common mode at the step already lies above that mean, because it ripples over each clock cycle as Csw is switched between its two plates, and it goes on rising for about 15 ns. When phi2 rises 20 ns before the step instead, the offset at the step stays (+3.11 mV against +2.72 mV at tt), and the jump changes from +39.23 to +39.03 mV, so the offset is the ripple of the whole cycle and not the charge of the phi2 edge at the step. The model starts from the DC state with phi2 held and has no ripple. The table gives runs of the deck of ``celdra compare`` at commit 712accd with vsp and vsn held, where the offset is the common mode at the step less the mean before.

==========================  =======  ==========  ============  ==============  =========
sizing                      corner   bench (mV)  plates held   offset at step  predicted
==========================  =======  ==========  ============  ==============  =========
adopted, 892a4f8            tt       +39.23      +3.36         +2.72           +37.12
adopted, 892a4f8            ss_hot   +30.83      -1.75         +1.27           +32.48
adopted, 892a4f8            ff_cold  +39.17      +6.33         +5.32           +28.94
first cut                   ff_cold  +121.9      +7.04         +6.61           +130.9
==========================  =======  ==========  ============  ==============  =========

The miss at ff_cold has two parts of about equal size. The ripple adds about 6 mV to the bench's excursion at its peak, and the model falls about 4 mV short of the step's own share, because F of the steered half leaves its high level too early (0.52 V against 0.58 V in the bench 15 ns after the step). The tables hold no vds point under 0.05 V and neither cdg nor cgb, so cdg of the input pair is 9 to 21 % under PSP's (see above), and ngspice .op runs of single devices at the bench's node voltages (scratch runs at commit f0e653f, not part of the repository) put the model's currents of the cascodes 1 to 6 % from PSP's in triode and at vsb between grid points. At ff_cold the balanced output stage makes the peak a small difference of large currents, so these errors weigh most there. For the design adopted at commit 18dc1b8 ``celdra size`` predicts +36.63, +29.89, +30.69, -38.96, +37.59, +30.5 and -28.07 mV at tt, ss_hot, ff_cold, ss_cold_low, ff_hot_low, ss_passives_bcs and ff_passives_wcs, and +40.9 to +42.83 mV at the other five fast and hot crossings (row cm_jump_mv of designs/opamp1/predicted.tsv).

Noise
-----

Each transistor adds its drain-current noise, sid + sfl/f from the tables, and each Miller resistor 4kT/R. The transfer of each source to the differential output is referred to the input through the differential gain, both halves counted, and the density is integrated from 100 Hz to 10 kHz. The share of each device (both halves together) is written as noise_share_pct.DEVICE, leaving out devices under 0.01 % at every corner.

Compensation rules
------------------

With ``capacitor cc -gbw F -corner NAME`` the tool searches Cc from 50 fF to 5 pF for the unity-gain frequency F at 1 pF at that corner. Where ``resistor rz -zero R`` is given too, Rz is placed again for every Cc that the search tries, so that the zero stays at R times the output pole at the typical corner. The largest Cc that reaches the target is taken, because with a very small Cc the zero rule draws so large an Rz that the unity-gain frequency falls again. The substrate capacitance of the rppd chain loads X and Y, so the output pole moves with Rz, and the rule places Rz again with its own chain drawn until it moves by less than 0.1 %. For a Cc so small that this does not settle within ten passes the search takes the unity-gain frequency as zero, and a final Cc for which it does not settle stops the tool. ``celdra scan opamp1 -cc LIST -rz LIST -corners LIST`` prints the predicted unity-gain frequency, phase margin and settling of the committed netlist for every pair of Cc and Rz, for the study of a new compensation.

Compensation at the first cut's bias
------------------------------------

The committed intent sizes Cc for 22.6 MHz at ss_hot and puts the zero at 0.8 times the output pole at tt, which gives Cc of 346 fF per output and Rz of 117.9 kOhm per branch. This section records why the first cut could not be mended by Cc and Rz alone.

The first cut's Cc of 735 fF and Rz of 89.94 kOhm put the zero at 5.6 MHz, far below the crossover, and its predicted settling misses the 156 ns row at every corner. A scan of the committed netlist (``bin/celdra scan opamp1 -cc "300f 350f 420f 500f 735f" -rz "45k 60k 75k 90k 110k"`` at commit 16fcd57, 3 min 25 s) shows that no pair of Cc and Rz meets the rows together at this bias. The table gives the pairs nearest to it. Figures are gbw in MHz, phase margin in degrees and settling in ns, all at 1 pF but the settling.

=====  =====  ========================  ========================  ========================
Cc     Rz     tt                        ss_hot                    ff_cold
=====  =====  ========================  ========================  ========================
fF     kOhm   gbw / pm / settle         gbw / pm / settle         gbw / pm / settle
300    90     28.1 / 54.7 / 59          21.5 / 60.3 / 91          37.4 / 47.1 / 71
350    90     28.1 / 58.2 / 73          21.3 / 64.5 / 87          37.6 / 49.9 / 58
420    75     22.8 / 72.1 / 106         16.7 / 77.3 / 143         31.8 / 64.0 / 49
500    90     28.2 / 64.6 / 145         21.1 / 72.6 / 182         38.1 / 54.7 / 109
735    90     28.6 / 69.1 / 224         21.1 / 78.6 / 280         38.8 / 58.0 / 171
=====  =====  ========================  ========================  ========================

A zero near the output pole gives the phase margin at ff_cold only with a Cc large enough to pull the unity-gain frequency at ss_hot under 20 MHz, and a smaller Cc with the same Rz moves the zero above the crossover and loses the margin at ff_cold. Note that the settling of the small-Cc pairs is optimistic (see Slew and settling), so the table does not show that any pair meets the settling row either. Meeting every row needs a change of the bias or of the compensation itself, which the intent's rules can then size. Three such changes were sized from intents in designs/opamp1/study, and their figures and the reasons they were not adopted are given in "opamp1 first cut", Settling closure attempts.

Judging the predictions
-----------------------

Every binding row of the specification (dc_gain, gbw, phase_margin, supply_current, supply_current_mismatch, offset and settling) is judged on the predictions at every corner and crossing. The offset is judged at plus and minus three sigma, the mismatch row of the supply at the mean plus three sigma and the settling row at the slower of the rising and the falling step. A binding row whose figure the tool does not predict, or a limit that is not a number, stops the tool. A predicted miss stops it too, unless it is listed in signoff/pending as ``celdra:sizing:opamp1:spec:CORNER:ROW``, and a listed row that now holds stops it as well. The stretch row input_noise is written but not judged.

Predictions
-----------

designs/opamp1/predicted.tsv has one row a figure and one column a corner: Iq, both supply currents with their sigma and mean plus three sigma, the Iq and offset sigma, the tail and its CMFB part against the CMFB range, vf - vb with its sigma and its ends at three sigma, every node voltage, the least headroom with its device and the margin of every checked device. It also holds every small-signal figure above at each corner. Two rows give the supply current at 1.2 V of the planted faults of the plan, miller_cap_shrunk (every Miller capacitor at a quarter) and class_ab_missized (both output devices twice as wide). The second reaches 24.6 to 30.2 uA over the corners against the 20 uA row. A third row gives the phase margin at 1 pF of miller_cap_shrunk, 34.0 to 45.2 degrees over the corners against the 55 degree row.

The rows of vf - vb are given in the table below. As for the supply current, the mean is taken at the corner's own supply and the sigma at 1.2 V of the corner's transistor corner, so a crossing at 1.08 V or 1.32 V takes the sigma of its transistor corner at 1.2 V.

=================  ========================================
row                value
=================  ========================================
cm_error_mv        vf - vb at the corner's own supply
cm_error_sigma_mv  sigma of vf - vb at 1.2 V
cm_error_low_mv    cm_error_mv minus three cm_error_sigma_mv
cm_error_high_mv   cm_error_mv plus three cm_error_sigma_mv
=================  ========================================

The sizing test (tests/size.test) compares the committed predictions with ngspice .op on the committed netlist at every corner and crossing, within 10 % for Iq and the supply current and within 30 mV for every node, and the adopted design passes it at all twelve (``tclsh tests/all.tcl`` on the working tree of commit 9830803 with the pending list of this change). At the three corners of the compare run Iq lies within 1.8 % and the supply current within 1.0 % of ngspice (``celdra compare`` at commit 9830803). The offset at three sigma is predicted at 3.64 mV at tt, where the 50 samples of the offset bench gave -2.80 to 2.84 mV on the schematic and -4.20 to 3.77 mV after extraction, and the supply current at mean plus three sigma at 18.03 uA, where 50 samples gave 18.12 uA after extraction (``make crossings`` at commit 9830803).

Build
-----

``make size`` writes build/size/opamp1.spice and build/size/predicted.tsv. signoff's rebuilt check holds the committed files to them in every CI run, so after a change of the intent, the tables or the tool run ``make adopt-size`` to copy them into designs/opamp1 and commit both. The layout script reads the committed netlist. A sizing run takes about four minutes on one core, most of it in reading the 50 tables and in the DC solves of the mismatch sensitivities. With the three corners and nine crossings ``make adopt-size`` took 218 s on one core at commit 18dc1b8.
