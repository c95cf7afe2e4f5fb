Comparing the predictions of opamp1 with ngspice
================================================

``bin/celdra compare opamp1`` runs the project's own benches on the schematic netlist of opamp1 at each corner and compares what ngspice gives with the figures that ``celdra size`` predicts in designs/opamp1/predicted.tsv. At tt it also runs 50 mismatch samples of the offset and op benches and compares the spread of the offset, of the supply current and of the static common-mode error vf - vb with the predicted sigmas. It writes a Markdown report and fails when a figure misses its tolerance, unless the miss is listed in signoff/pending. ``make compare`` runs it with ``-jobs $(JOBS)``, and ``make test`` runs that target after the netlist check and before the sign-off.

The figures of the adopted design are in reports/opamp1_compare.md, whose first line names its run. The tables below give the runs they name. Runs before commit 892a4f8 were made on the first cut, which was the committed netlist then, and they show how each comparison behaves. In the adopted design's run at commit 6fc6229 every figure lies within its tolerance except settle_ns and settle_fall_ns at ss_hot and the common-mode jumps at tt and ff_cold, which are listed in signoff/pending.

Runs
----

By default the command runs at the three corners of signoff/opamp1.limits.toml (tt, ss_hot and ff_cold). Every deck starts with the corner's transistor, resistor and capacitor libraries, its temperature, its supply and an ``.include`` of the netlist, and ngspice runs one thread a deck. All decks of all corners and the mismatch samples go through one pool of ngspice runs, with as many runs at a time as ``-jobs`` allows. The settle and settle_fall runs are started first, because each takes 22 to 24 s, against about 3 s for a slew or slew_fall run and under 1.2 s for the others. The 100 mismatch samples take 0.4 to 0.8 s each. At this change a run at the three corners with two jobs took 100 s, and the run times of the 100 samples added up to 48 s.

===========  ========================  =====================================================================  ===============================================
run          bench                     added to the bench                                                     figures
===========  ========================  =====================================================================  ===============================================
settle       benches/settle.sp         the common-mode excursions above and below the common mode before      settle_ns, cm_jump_mv
                                       the step, printed last as cm_above_mv and cm_below_mv, and the
                                       input common mode at both peaks (cmi_above_mv, cmi_below_mv)
settle_fall  benches/settle.sp         as settle, with the waveforms of the plate sources vsp and vsn         settle_fall_ns, cm_jump_fall_mv
                                       swapped
slew         circuit of benches/ac.sp  a differential input step in place of the AC source,                   slew_outp_v_us, slew_outn_v_us
                                       a transient and two slope measurements
slew_fall    circuit of benches/ac.sp  as slew, with the step falling to -0.2 V                               slew_fall_outp_v_us, slew_fall_outn_v_us
ac           benches/ac.sp             a ``wrdata`` of v(outp)-v(outn) and v(xdut.y1)-v(xdut.y2)              dc_gain_db, gain1_db, gain2_db, gbw_mhz, pm_deg
                                       right after the ``ac`` line
cmloop       circuit of benches/ac.sp  a netlist copy with the gate of XMcm on vfg,                           cm_gbw_mhz, cm_pm_deg
                                       ``vinj xdut.vfg xdut.vf``, the servo inductor raised to 1e13 H
                                       and a ``wrdata`` of -v(xdut.vf)/v(xdut.vfg)
cmloop_int   circuit of benches/ac.sp  as cmloop, with cip, cin, csp and csn of benches/settle.sp (the        cm_gbw_int_mhz, cm_pm_int_deg
                                       plates of csp and csn on ground), and einp and einn moved behind
                                       1 GOhm, so that the inputs float
loopgain     benches/loopgain.sp       a ``wrdata`` of -(v(inp)-v(inn))/(v(gatep)-v(gaten))                   loop_gbw_mhz, loop_pm_deg
                                       right after the ``ac`` line
noise        benches/noise.sp          nothing                                                                noise_uvrms
op           benches/op.sp             the device probes of the operating-point check                         iq_ua, supply_vdd_ua
offset       benches/offset.sp         the mismatch section and a seed, 50 samples at tt                      offset_sigma_mv
supply       benches/op.sp             the mismatch section, a seed and the print of vf - vb,                 supply_sigma_ua, cm_static_sigma_mv
                                       50 samples at tt and 1.2 V
===========  ========================  =====================================================================  ===============================================

The DC gain, unity-gain frequency and phase margin of a response are read from its ``wrdata`` file. The DC gain is the gain at the first point (1 Hz), the phase is followed from there, and the phase margin is 180 degrees plus the phase where the gain falls through 0 dB. The cmloop_int run is read at its crossing alone (see "Common-mode loop at the integrating-phase load"). The readout of the ac run must agree with the figures that the bench prints itself within 0.1 dB, 1 % and 1 degree, or the run fails. gain1_db is the gain from the input to the first-stage outputs y1 and y2 at the first point, and gain2_db is the DC gain less gain1_db.

The cmloop deck keeps the sources, loads and servo of the ac bench but drops the AC amplitude of vdiff, so that only vinj drives the circuit. The loop gain of the common mode is -v(xdut.vf)/v(xdut.vfg). The deck raises the servo inductor from the 1e6 H of the ac bench to 1e13 H, and the ac bench itself keeps its 1e6 H. At 1e6 H the inductor resonates with the capacitance of the cell near 280 Hz, and the loop gain has a notch near 2.5 kHz with a phase step of almost 180 degrees between two points, so the phase margin would hang on which way the readout takes that step. At 1e13 H the resonance moves to about 0.09 Hz and the notch to about 0.8 Hz, both below the 1 Hz start of the sweep, and the phase moves by at most 13 degrees between two points at tt. The crossing and the phase margin do not change in their fourth digit. Note that the 1 Hz point still lies on the upper flank of the notch, where the loop gain is 34 to 59 dB against 75 to 80 dB at 100 Hz, so the gain at the first point is not the DC loop gain. The readout of the cmloop run uses only the crossing and its phase.

Iq is the mean of \|ids\| of XMoutp1 and XMoutp2, and supply_vdd_ua is the supply current at the corner's own supply.

Settling on both steps
----------------------

The settle run is benches/settle.sp with lines added before ``.endc``. The first four print the peak excursion of (outp + outn)/2 above and below its mean before the step, cm_above_mv = 1000 (cm_high - cm_before) and cm_below_mv = 1000 (cm_low - cm_before), from the bench's own measurements. The others print the excursion of the input common mode (inp + inn)/2 from its mean before the step at the times of those two peaks, as cmi_above_mv and cmi_below_mv (see "Input common mode during the step"). They take their windows from the bench's own ``meas`` lines of cm_before, cm_high and cm_low, and the deck fails when the bench does not hold exactly one of each. The bench file itself is not changed, so the runs of signoff print what they printed before. The settle_fall run swaps the waveforms of vsp and vsn, so that sp falls from 1.2 V to 0 and sn rises from 0 to 1.2 V at the same instant. Both plates sit behind capacitors, so the operating point is the same and only the step is reversed: inp falls and the differential output steps down by 0.3 V. The run fails when the bench does not hold exactly one vsp and one vsn line, when one of them has no waveform, and when both have the same waveform. A rising run whose step_v is not positive and a falling run whose step_v is not negative fail too, so a reversal that did not take is caught.

The common-mode jump of a run (cm_jump_mv, cm_jump_fall_mv) is the larger of the two excursions with its sign, positive where the common mode rises, and the one above on a tie. Its size must equal the bench's own cm_ring_mv within 0.01 %, or the run fails. Each jump is judged against the jump of the large-signal step of ``celdra size`` (see "Sizing opamp1 with celdra size", Slew and settling), so a jump of the wrong sign misses. settle_fall_ns is judged as settle_ns. In the run of tests/jump.test at commit 21b4fa7 the committed netlist gave +38.61 mV on both steps at tt, against +36.68 mV predicted (+5.2 %). Since the input common mode floats during the step (commit 467bea2), the common mode of the first cut rings by more than 100 mV at tt, ss_hot and ff_cold (129.5, 123.1 and 121.9 mV on the rising step), so the bench prints no settle_ns for it, and its settle_ns and settle_fall_ns are reported as not printed.

Common-mode loop at the integrating-phase load
----------------------------------------------

While the first integrator integrates, the inputs of the op-amp float. The settle bench lets them float from 6.4 us, 27 ns before the step, when its common-mode hold (gcmp and gcmn) falls from 1 mS to 1 nS. For the common mode each output then carries 1 pF plus CI in series with CS and the input, about 2 pF, and the input common mode follows the output common mode by about CI/(CI + CS + Cin). The cmloop_int run measures the common-mode loop in this network, so that it can be judged against cm_gbw_int_mhz and cm_pm_int_deg of the model.

The deck is the cmloop deck with the lines cip, cin, csp and csn of benches/settle.sp. Each CI runs from an output to the opposite input as in the bench. Each CS runs from its input to ground in place of its sampling plate, because the plate's source holds it during the step. einp and einn of the ac bench drive the new nodes bp and bn, which reach inp and inn through rbp and rbn of 1 GOhm, as the DC loop of the settle bench does. The servo inductor stays at 1e13 H, and the operating point is that of the ac bench. The model also has the released hold of 1 nS on each input, which the deck leaves out. Like the 1 GOhm, it matters only below about 100 Hz, far under the crossing.

The deck fails when the settle bench does not hold exactly one line of each of cip, cin, csp, csn, vsp and vsn, when a CI does not run from an output to the opposite input, when a CS does not run from an input to the node of vsp or vsn, and when the four capacitors do not put one CI and one CS on each input. It also fails when the ac bench does not hold exactly one einp and one einn line, when einp does not drive inp or einn does not drive inn, and when the ac bench already has a net bp or bn.

With the inputs free, their common mode closes a second loop through the input pair. A rise of the input common mode lifts the tail, the tail current falls by the output conductance of XMtail and XMtailcm, and the output common mode rises further, so this loop is positive. Opened at the gate of XMcm, the common-mode loop therefore has a pole in the right half plane, and its gain lies near 180 degrees from a few Hz to a few kHz (43.6 dB at -178.8 degrees at 100 Hz at tt in the run below). The readout of the other runs refuses such a response as inverting at 1 Hz, and in the model, where the phase at 1 Hz is still below 90 degrees, the phase followed from there reaches the crossing one whole turn above that of an ordinary loop. The run therefore reads the crossing alone. The unity-gain frequency is read as for the other runs, and the phase margin is 180 degrees plus the phase at the crossing, brought into (-180, 180], which is the angle between the loop gain there and -1. The model's figures are read the same way. Note that this margin says nothing of the encirclement of -1 that the inverting band makes, which the Nyquist criterion asks for here.

The first cut gave these figures in ``bin/celdra compare opamp1 -jobs 2 -predicted build/size/predicted.tsv -out build/compare/opamp1_compare.md -work build/compare/runs`` at commit 721094e, against the predictions that ``bin/celdra size opamp1 -out build/size`` wrote at the same commit.

=======  ===============  ===============  ==============  ==============
corner   cm_gbw_int_mhz   cm_gbw_int_mhz   cm_pm_int_deg   cm_pm_int_deg
         predicted        simulated        predicted       simulated
=======  ===============  ===============  ==============  ==============
tt       2.293            2.231 (-2.7 %)   83.98           82.01 (-1.97)
ss_hot   1.609            1.593 (-1.0 %)   86.06           83.90 (-2.16)
ff_cold  3.470            3.357 (-3.3 %)   80.29           78.42 (-1.87)
=======  ===============  ===============  ==============  ==============

At 1 pF the same run gave 2.209, 1.569 and 3.361 MHz and 88.30, 89.35 and 86.20 degrees, so the integrating network costs 5.5 to 7.8 degrees of margin. Both loops are reported in the section "Common-mode loop" beside cm_gbw_mhz and cm_pm_deg.

tests/cmloop.test runs the deck at tt as it is, with the inputs held and with cip and cin left out, and judges each against the prediction. For the held deck, einp and einn drive inp and inn again and rbp, rbn, csp and csn are left out, so each CI runs from its output to AC ground, which is the network of the earlier cmloop_int run. The test also judges the model's loop with held inputs and its loop at 1 pF against the deck as it is. In its run at commit 721094e (``tclsh tests/cmloop.test``) the cases gave these figures, each with its error against the other side.

========================================  ===============  ===================  ====================
case                                      cm_gbw_int_mhz   cm_pm_int_deg        verdict
========================================  ===============  ===================  ====================
deck with held inputs against the model   1.774 (-22.6 %)  56.68 (-27.30)       miss, as it must
model with held inputs against the deck   1.823 (+22.4 %)  57.76 (+24.25)       miss, as it must
model at 1 pF against the deck            2.297 (-2.9 %)   89.67 (-7.66)        miss, as it must
deck without CI against the model         2.209 (-3.7 %)   88.28 (+4.30)        within the tolerance
========================================  ===============  ===================  ====================

With the inputs free, CI in series with CS and the input adds only about 0.96 pF to each output, so the comparison cannot tell the deck without CI from the deck with it. That test case (cmloop-int-deck-no-ci) is kept and listed in signoff/pending.

Input common mode during the step
---------------------------------

In the integrating phase the input common mode follows the output common mode through CI by CI/(CI + CS + Cin), where Cin is the gate capacitance (cgs + cgd) of one input device in the model. The follow ratio of a settle or settle_fall run is cmi_above_mv over cm_above_mv, or cmi_below_mv over cm_below_mv where the excursion below is the larger, the one above on a tie. ``::celdra::compare::followVerdict`` judges the ratio against CI/(CI + CS + Cin) and passes it within 20 %. A log that lacks one of the four figures, prints one twice, garbled or not as a number, or reports an ngspice error fails, as do a run without a log and an output common mode that does not move. ``celdra compare`` prints the lines in every settle and settle_fall run but does not judge the ratio, because the expected value needs the model.

tests/follow.test runs the settle deck at tt as it is and with the 1 mS hold kept through the step (``vhold hold 0 dc 1`` in place of its waveform), and judges both against CI/(CI + CS + Cin) of the committed netlist at tt. In its run on the first cut at commit 721094e, Cin was 93.6 fF, so the expected ratio was 0.8797. The bench gave 0.8797 (113.9 mV at the inputs against 129.5 mV at the outputs), and the held copy gave 0.602 (-31.6 %), which fails. In the compare run above, both steps gave 0.8797, 0.8861 and 0.8593 at tt, ss_hot and ff_cold.

Loop gain of the first integrator
---------------------------------

benches/loopgain.sp is the loop of the first integrator in its integrating phase. It holds the integrator network and loads of the settle bench with the sampling plates on ground: CS = 1 pF from each input to ground, CI = 8 pF from each input to the opposite output and 1 pF on each output. The operating point is that of the settle bench's DC loop and common-mode current source, with phi2 high as at the settle bench's operating point. Since an ac analysis has no clocked common mode, the servo of the ac bench holds the CMFB node through a 1e13 H inductor, a short at DC and open in the sweep, as in the cmloop deck. The op-amp's inputs sit on gatep and gaten, and vinjp and vinjn inject 0.5 V and -0.5 V between inp and gatep and between inn and gaten. The loop gain is -(v(inp)-v(inn))/(v(gatep)-v(gaten)), the network side over the gate side. The bench prints loop_gbw_mhz and loop_pm_deg, the compare run writes the loop gain with ``wrdata``, and the readout must agree with the bench's figures within 1 % and 1 degree. The run is judged on the crossing and its phase alone. The 1 GOhm resistors of the DC loop shunt the inputs at low frequency, so at 1 Hz the loop gain of the bench is 65.5 dB at +86.5 degrees at tt and rises to 89.9 dB near 67 Hz, while the model, which has no DC loop, gives loop_dc_gain_db = 90.25 dB. loop_dc_gain_db is not compared.

The first cut gave these figures, in a compare run before commit 892a4f8.

=======  ===============  ===============  ==============  ==============
corner   loop_gbw_mhz     loop_gbw_mhz     loop_pm_deg     loop_pm_deg
         predicted        simulated        predicted       simulated
=======  ===============  ===============  ==============  ==============
tt       14.33            14.17 (-1.1 %)   86.94           87.49 (+0.55)
ss_hot   10.45            10.48 (+0.3 %)   91.79           92.39 (+0.60)
ff_cold  20.18            19.67 (-2.5 %)   79.61           80.09 (+0.48)
=======  ===============  ===============  ==============  ==============

tests/loopgain.test runs the bench at tt as it is, with 2 pF on each output and with CS = 2 pF, and judges each against the unchanged prediction. On the first cut the doubled load gave 10.23 MHz (-28.6 %) and 82.94 degrees, and the doubled CS 9.816 MHz (-31.5 %) and 86.74 degrees, so either would fail the comparison. Doubling CI moves the predicted crossover at tt by 4.6 % only, because the feedback factor CI/(CI + CS + Cin) is near 0.88 already.

Every run is read strictly. A run fails when ngspice fails or prints an error, when a figure is missing, printed twice or not a number, when a ``wrdata`` file is missing, garbled or holds fewer rows than ngspice reports, and when a response cannot be read. The message names the corner, the bench and the log. A slew run also fails when a measurement fails, which ngspice reports with an error or with a line that ends in "failed!", and when a slope is not positive. A note that one stepping method failed on the way to the operating point does not count, because ngspice then tries the next one. A log that shows ngspice's transient operating point ("Transient op started") fails, because a point reached by that fallback need not be an equilibrium. The op deck and the op samples switch the fallback off, as the op bench does, and the ac deck runs an op analysis before its sweep, whose single row is passed over when the rows of the sweep are counted. The settle bench prints no settle_ns when its clocked common mode is out of band. That figure is then reported as not printed and counts as a miss.

Mismatch at tt
--------------

The mismatch figures are simulated at the first corner of signoff/opamp1.limits.toml, which is tt, and only when the run includes it. Each sample is a deck and run folder of its own (build/compare/tt_offset_seed1 and so on). Its deck starts with ``.option seed=N``, where N is the sample number from 1 to 50, and then selects the ``mos_tt_mismatch`` section of cornerMOSlv.lib in place of ``mos_tt``, as ``celdra mismatch`` does. The resistors and capacitors keep their typical sections ``res_typ`` and ``cap_typ``, because the predictions hold transistor mismatch only. The kit draws the mismatch of every device instance from the seed, so one seed gives the same figure in every run and two seeds give two figures. The supply samples run at 1.2 V, the supply of the prediction, which is also the supply of tt.

An offset sample prints offset_mv, and a supply sample prints supply_ua, out_cm_error_mv and cm_static_mv. The simulated sigma is the sample standard deviation of the 50 values, with n - 1 in the denominator. A sample that fails or does not print its figures fails the whole command with the seed and the log, so no sample is ever left out. Samples that are all equal also fail, because they show that the seed does not reach the kit's draw. out_cm_error_mv must be printed but is not judged here.

The deck of a supply sample prints cm_static_mv = (v(xdut.vf) - v(xdut.vb)) * 1e3 after the bench's own figures. The bench's servo sets vf to the control voltage that the cell needs with its output common mode at vcm, so cm_static_mv is the static error that the switched-capacitor CMFB leaves on the output common mode, which ``celdra size`` predicts as cm_error_mv. The two lines are added to the deck and not to benches/op.sp, because signoff runs that bench on the extracted netlist, where vb has no label. The sigma of cm_static_mv is judged as cm_static_sigma_mv against the row cm_error_sigma_mv of the predictions, and its mean is given beside the predicted cm_error_mv without a verdict.

The first cut gave these figures with seeds 1 to 50. The rows of the offset and the supply current come from an earlier run of ``celdra compare``, the row of cm_static_sigma_mv from ``tclsh tests/cm_static.test`` at commit 1813247, which runs the same supply decks with two jobs and judges the sigma that the tool predicts for the committed netlist. The predicted mean of cm_static_mv is -11.47 mV.

==================  ============  ===============  ===============  =======  =========
figure              sampled       predicted sigma  simulated sigma  error    mean
==================  ============  ===============  ===============  =======  =========
offset_sigma_mv     offset_mv     1.233 mV         0.9558 mV        -22.5 %  0.014 mV
supply_sigma_ua     supply_ua     0.6481 uA        0.6982 uA        +7.7 %   17.64 uA
cm_static_sigma_mv  cm_static_mv  11.95 mV         14.35 mV         +20.2 %  -10.78 mV
==================  ============  ===============  ===============  =======  =========

Note that the offset sigma of seeds 1 to 50 lies at the low end of its spread. The same decks with seeds 1 to 200 give 1.147 mV, 7 % below the prediction, and the four groups of 50 seeds give 0.96, 1.17, 1.19 and 1.27 mV.

The sigma of vf - vb is a first-order prediction and lies under the samples. The supply decks of commit 1813247 with seeds 1 to 200, run outside the command with two jobs, give 14.05 mV (+17.6 %) with a mean of -12.82 mV, and the four groups of 50 seeds give 14.35, 13.11, 15.11 and 13.67 mV. With seeds 1 to 50 the first cut passes at +20.2 %, 4.8 % inside the tolerance. tests/cm_static.test also judges half and twice the predicted sigma against the same 50 samples, and both miss (+140.3 % and -39.9 %).

Slew of each output
-------------------

The slew run takes the circuit of benches/ac.sp with its sources, loads, frozen differential DC loop and common-mode servo, and replaces the line ``vdiff vd 0 dc 0 ac 1`` with ``vdiff vd 0 dc 0 pwl(0 0 20n 0 21n 0.2)``. The run fails when the bench does not hold exactly one vdiff line. The differential input steps by 0.2 V at 20 ns. inp rises by 0.1 V and turns Min1 off, so outp rises and outn falls. The slew_fall run is the same with the step to -0.2 V, ``vdiff vd 0 dc 0 pwl(0 0 20n 0 21n -0.2)``, so inp falls, Min2 turns off, outn rises and outp falls. The transient runs in steps of 0.1 ns to 400 ns.

Each slope is the average between two levels in the middle of the swing, written into the deck as numbers from the corner's supply. The slew is 0.2 V over the time between the two crossings, in V/us.

=========  ======  =====  ==============  ==============  ============  ===============
run        output  edge   first level     second level    tt (1.2 V)    ss_hot (1.08 V)
=========  ======  =====  ==============  ==============  ============  ===============
slew       outp    rises  vdd/2 + 0.05 V  vdd/2 + 0.25 V  0.65, 0.85 V  0.59, 0.79 V
slew       outn    falls  vdd/2 - 0.05 V  vdd/2 - 0.25 V  0.55, 0.35 V  0.49, 0.29 V
slew_fall  outn    rises  vdd/2 + 0.05 V  vdd/2 + 0.25 V  0.65, 0.85 V  0.59, 0.79 V
slew_fall  outp    falls  vdd/2 - 0.05 V  vdd/2 - 0.25 V  0.55, 0.35 V  0.49, 0.29 V
=========  ======  =====  ==============  ==============  ============  ===============

The predictions are tail/(2 Cc) for the output that rises and min(Iab, tail/2)/Cc for the one that falls, where Cc counts both Miller branches of one output. Each slope is a magnitude. The first cut gave these slopes on the rising step, in a compare run before commit 892a4f8.

=======  ==================  ==================  ==================  ==================
corner   outp predicted      outp simulated      outn predicted      outn simulated
=======  ==================  ==================  ==================  ==================
tt       2.934 V/us          2.642 V/us (-10 %)  1.681 V/us          1.692 V/us (+1 %)
ss_hot   2.626 V/us          2.408 V/us (-8 %)   1.526 V/us          1.552 V/us (+2 %)
ff_cold  3.323 V/us          2.475 V/us (-26 %)  1.868 V/us          1.861 V/us (0 %)
=======  ==================  ==================  ==================  ==================

On the falling step it gave the same slopes to four digits with the outputs swapped: slew_fall_outn_v_us was 2.642, 2.408 and 2.475 V/us and slew_fall_outp_v_us 1.692, 1.552 and 1.861 V/us at tt, ss_hot and ff_cold. slew_fall_outn_v_us at ff_cold misses by -25.5 % for the reason below and is listed in signoff/pending as ``celdra:compare:opamp1:slew_fall_outn_v_us:ff_cold``.

Note that the outp window holds more than Miller slewing. Its lower level lies in the jump of the nulling resistors. The slewing current of each Miller branch, tail/4, drops about 0.1 V across Rz, so outp first moves by about 0.1 V at 6 to 12 V/us, as fast as the output stage can charge the load. Near its upper level the common-mode feedback cuts the slewing current. outp rises faster than outn falls, so the output common mode rises, vf follows it through the CMFB capacitors and XMtailcm adds 0.9 to 1.8 uA to the tail. With XMcn2 cut off, the tail current through Min2 has no path but XMsink2, so the tail node rises until Min1 conducts 0.9 to 1.3 uA again. The slope of outp then falls to 1.2 to 1.5 V/us at tt and to 0.6 to 1.3 V/us at ff_cold, where this dip fills the top of the window. Between vdd/2 + 0.10 V and vdd/2 + 0.175 V outp slews at 2.82, 2.35 and 3.31 V/us at tt, ss_hot and ff_cold, within 11 % of the prediction. outn is not affected, because its slewing current comes from XMsrc2 alone.

Tolerances
----------

Every judged figure is compared at every corner of the run, except offset_sigma_mv, supply_sigma_ua and cm_static_sigma_mv, which are compared at tt alone. The relative error is (simulated - predicted) / predicted, and the error of the noise is 20 log10(simulated / predicted). A figure exactly at its tolerance passes. Each row of predicted.tsv must give the unit below.

===================  ====  ================  =================
row                  unit  simulated from    tolerance
===================  ====  ================  =================
dc_gain_db           dB    ac readout        2 dB
gain1_db             dB    ac, first stage   2 dB
gain2_db             dB    ac, second stage  2 dB
gbw_mhz              MHz   ac readout        10 %
pm_deg               deg   ac readout        5 degrees
cm_gbw_mhz           MHz   cmloop readout    10 %
cm_pm_deg            deg   cmloop readout    5 degrees
cm_gbw_int_mhz       MHz   cmloop_int run    10 %
cm_pm_int_deg        deg   cmloop_int run    5 degrees
loop_gbw_mhz         MHz   loopgain readout  10 %
loop_pm_deg          deg   loopgain readout  5 degrees
iq_ua                uA    op                10 %
supply_vdd_ua        uA    op                10 %
noise_uvrms          uV    noise bench       2 dB
settle_ns            ns    settle run        20 %
settle_fall_ns       ns    settle_fall run   20 %
cm_jump_mv           mV    settle run        30 %
cm_jump_fall_mv      mV    settle_fall run   30 %
slew_outp_v_us       V/us  slew run          20 %
slew_outn_v_us       V/us  slew run          20 %
slew_fall_outp_v_us  V/us  slew_fall run     20 %
slew_fall_outn_v_us  V/us  slew_fall run     20 %
offset_sigma_mv      mV    offset samples    25 %
supply_sigma_ua      uA    supply samples    25 %
cm_error_sigma_mv    mV    supply samples    25 %, judged as cm_static_sigma_mv
cm_error_mv          mV    supply samples    shown beside the mean of cm_static_mv, not judged
===================  ====  ================  =================

The standard error of a sigma estimated from n samples is about 1/sqrt(2 (n - 1)) of the sigma, which is 10 % for n = 50. The tolerance of 25 % for the three mismatch figures is therefore about 2.5 standard errors, wide enough for the spread of the estimate and narrow enough to catch a prediction that is off by a third.

A common-mode jump that is off by a factor of 2 gives an error of -50 % or +100 %, so the tolerance of 30 % catches it, which tests/jump.test holds for the committed netlist at tt. The model of the step carries the gate charges of every transistor and frees the bias nets, but it leaves out the clocked CMFB. Its ripple over the clock cycle puts the common mode at the step 1.3 to 6.6 mV above the bench's mean before the step in the runs of the accuracy table, most at ff_cold. Over the eight sizings of that table in "Sizing opamp1 with celdra size" (Slew and settling, Common-mode jump) the error stays within 30 % in 22 of the 24 cases, and within 12 % wherever the bench's jump exceeds 80 mV. It misses at ff_cold for the design adopted at commit 892a4f8 (+35.3 %) and for the sizing with outn at a gm/ID of 21 (+53.5 %), whose jumps of 35 to 40 mV hold the ripple as a large share and where the model also falls short of the step's own share.

The predictions file starts with a comment line, followed by the tab-separated header ``figure unit CORNER ...`` and one row a figure. A missing row or corner, a short row, a row given twice, a value that is not a number and another unit each stop the command before any run starts. Rows that are not compared are not read.

Pending rows
------------

A miss is excused by a row of signoff/pending (or of the file given with ``-pending``) that is followed by its reason.

=======================================  ================================
row                                      excuses
=======================================  ================================
``celdra:compare:opamp1:FIGURE``         a miss of FIGURE at every corner
``celdra:compare:opamp1:FIGURE:CORNER``  a miss of FIGURE at CORNER
=======================================  ================================

For example, ``celdra:compare:opamp1:gbw_mhz:ss_hot`` followed by its reason excuses a miss of the unity-gain frequency at ss_hot. Listed misses are printed as "listed miss" and do not fail the command. A row under which nothing misses fails the command until it is removed. A row without a reason, a row listed twice and a row that names an unknown figure or corner also fail. The bare row ``celdra:compare:opamp1`` and the rows of other commands are ignored.

A row of a corner that the run leaves out is not checked, and neither is a row of a whole figure when the run leaves out one of the three corners. The mismatch figures are judged at tt alone, so a row such as ``celdra:compare:opamp1:offset_sigma_mv:ss_hot`` is never checked, and their whole-figure rows are checked whenever the run includes tt. The report lists the rows that are not checked under "Rows not checked".

Report
------

The report goes to reports/opamp1_compare.md, or to the file given with ``-out``. It is written through a temporary file, so a failed write leaves the previous report whole. Its first line names the command line, the commit (marked when the work tree has uncommitted changes), the date in UTC and the ngspice version.

A table for each group of figures gives the corner, the predicted and simulated values, the error, the tolerance and the verdict. A second table gives the corner where the error of each judged figure is worst. The section "Mismatch at tt" gives the predicted and simulated sigma of each mismatch figure with the sample count, the mean, the predicted mean of cm_static_mv, the seeds, the error, the tolerance and the verdict. It also says that these figures are not compared at the other corners of the run, or that they are not compared at all when the run leaves out tt.

===========  =================================================
verdict      meaning
===========  =================================================
ok           within the tolerance
miss         past the tolerance or not printed, and not listed
listed miss  past the tolerance or not printed, and listed
===========  =================================================

The report is written before the command fails. The command then exits non-zero with a message that names every unlisted miss and every stale row. A bench that cannot be run or read and an input that cannot be read stop the command without a report.

Options
-------

==============  ============================  ===================================================
option          default                       meaning
==============  ============================  ===================================================
``-netlist``    designs/opamp1/opamp1.spice   the schematic netlist that every deck includes
``-predicted``  designs/opamp1/predicted.tsv  the predictions
``-limits``     signoff/opamp1.limits.toml    the corners and crossings
``-pending``    signoff/pending               the list of open items
``-out``        reports/opamp1_compare.md     the report
``-work``       build/compare                 the run folders, one a corner and run (tt_ac, ...)
``-jobs``       the number of cores           ngspice runs at a time
``-corners``    tt ss_hot ff_cold             the corners to run, which may include the crossings
``-samples``    50                            mismatch samples of each bench at tt, at least 2
==============  ============================  ===================================================

For example, ``bin/celdra compare opamp1 -jobs 3 -corners {tt ff_hot_low}`` runs at tt and at one crossing. The predictions file must then hold a column for the crossing.
