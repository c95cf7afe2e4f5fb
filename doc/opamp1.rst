opamp1 design
=============

opamp1 is the op-amp of the first integrator. It is a fully differential two-stage Miller op-amp with a PMOS input pair, a folded-cascode summing stage, a floating class-AB control and a push-pull output, and its output common mode is held by a switched-capacitor CMFB. Its netlist, designs/opamp1/opamp1.spice, is written by ``celdra size`` from designs/opamp1/intent.tcl, and the layout script draws it from that netlist. The netlist gives every W, L, finger count and unit count, so the sizes are repeated here only where the design rests on them. The guide "Sizing opamp1 with celdra size" describes the tool and its predictions.

This design replaced the first cut in the first part of the closure work. The first cut and the three attempts that led here are summarised under History at the end.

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

Every current comes from ibias through two mirror families built from unit fingers, because the kit's narrow-width effect spoils a mirror whose devices have different finger widths. The PMOS family uses fingers of 2 um by 4 um at 0.25 uA each. XMref has two, the fixed tail XMtail has thirteen (3.25 uA), each summing source XMsrc has five (1.25 uA), and the feeds of the NMOS stack, the NMOS cascode bias and the CMFB replica have one each. The NMOS family uses fingers of 1 um by 4 um, and each sink XMsink has fourteen (3.5 uA).

The NMOS reference XMrefn and its feed XMpn are drawn long, at 8 um with two fingers, so each has four times the area of a unit at the unit's W/L. Their threshold errors move both sinks at once, and the CMFB must then move the tail by twice the sinks' error, which makes them the largest part of the spread of the static output common mode (R32 of the design review). Because a longer channel alone changes the current at one W/L, the tool widens their fingers until they carry their units at the unit's gate voltage (0.775 um for XMrefn and 1.92 um for XMpn). Drawing the whole NMOS family long would give the same matching, but the gate capacitance on nref then grows with the 28 sink fingers, and a sizing with 10 um units brought nref up so slowly that the start-up bench read the outputs while they were still rising (see History).

The CMFB control XMcm drives the diode XMcmd, which XMtailcm mirrors four times into the tail. The loop sets the tail so that the sinks balance the sources, tail = 2 (Isink - Isrc) = 4.5 uA, which takes 1.28 uA from XMtailcm beside the fixed 3.26 uA at tt (an ngspice operating point of the schematic at commit 18dc1b8). The fixed tail has the thirteenth unit because the sinks, held in saturation at every corner, need that much more tail than the nominal currents say, and twelve units would leave the mean of vf - vb at fast and hot 16 mV higher. XMcm and the replica XMcmr run at a gm/ID of 21 at L = 4 um, as large as the CMFB current allows, because a lower gm/ID would turn every current error into a larger error of vf. A divider capacitor Cvf of 300 fF from vf to vss, drawn as two halves of 150 fF, one on each side of the axis, halves the common-mode loop gain instead. With it the common-mode loop keeps 60.7 degrees at the integrating-phase load at ff_cold on the schematic (68.2 and 72.2 degrees at tt and ss_hot, ``celdra compare`` at commit 9830803), where a scratch sizing of an earlier design without it kept 46 degrees. It leaves the static error Vf0 - Vb unchanged, because a capacitor carries no charge in the switched-capacitor steady state.

The cascode gates come from two-transistor stacks. The upper device of each stack is matched in current density to its cascode, so the sink's VDS (node F) follows the Vgs of XMbcn2 and the source's VSD the Vsg of XMbcp2. Node F shares the room below Y = Vgs(XMoutn) with the NMOS cascode, and Y does not rise with the supply. At fast and hot Y falls to 0.29 V at every supply, while the sink needs a VDSsat of 0.154 V and the cascode 0.135 V, so no bias saturates both there (R33 of the design review). XMbcn2 runs at a gm/ID of 24 (3.07 um by 4 um in two fingers), which puts F at 0.171 V at fast, hot, 1.08 V and gives the sink 17 mV above its VDSsat, the cascode being 14 mV under its own. At the other corners F sits at 0.244 to 0.363 V and the cascode runs 10 to 35 mV under the VDSsat that the model reports, so its output resistance is partly lost, but the DC gain stays above 81 dB at every corner and crossing (operating points and ac runs of the schematic at commit 18dc1b8). A wider XMbcn2, whose Vgs falls faster with temperature, would let F drop to 0.1 V at fast and hot, where the sinks in triode cost a third of gbw.

The class-AB loops follow Vgs(XMstkn1) + Vgs(XMstkn2) = Vgs(XMabn) + Vgs(XMoutn) and the PMOS twin, for a quiescent current Iq of 3.4 uA a side. The output devices are sized for the step of the integrator, not for their gain alone. At the step each output is first pushed the wrong way through CI, and the Miller capacitors kick X and Y with it, so one output stage pulls up through Moutp and the other pulls down through Moutn. Moutp runs at a gm/ID of 14 at L = 0.25 um (1.605 um wide) and Moutn at 15 at L = 0.5 um (1.095 um wide), which makes both pulls about equally strong, so the outputs recover alike and the output common mode jumps by 31 to 40 mV. With Moutp at the first cut's gm/ID near 20 the PMOS pull-up was much the stronger and the jump reached 100 to 130 mV.

The CMFB switches at the outputs and at vcm are transmission gates, clocked by two inverters in the cell. A switch made of an NMOS alone cannot pass a high output at slow, cold, 1.08 V (see Second review in the design review table), while the vb and vf plates sit near 0.25 V, where an NMOS switch conducts.

Cc is sized by the tool for a predicted unity-gain frequency of 22.6 MHz at ss_hot, 367.9 fF per output, so each Miller branch is one cap_cmim of 11.02 um by 11.02 um. Rz puts the Miller zero at 0.8 times the output pole at tt (111.4 kOhm), and each branch is four straight rppd segments of 0.5 um by 54.57 um. Every segment is a straight resistor, because the kit's LVS adds at least one width to a bent resistor that no PCell drew. The layout keeps a free track beside g1, g2, vf and the four switch plates, as it does beside the nodes of the signal path, so that the clock lines do not couple into them.

Hand calculation
----------------

The hand calculation uses the kit's capacitor density (1.5 fF/um2 plus 40 aF/um of edge), the rppd sheet (260 Ohm per square, 35 Ohm um per head), the Pelgrom coefficient of the NMOS threshold (3.877 mV um, build/tables/pelgrom.txt), and the gm and gds of each device at its own bias from an ngspice operating point of the schematic at tt at commit 18dc1b8. That operating point came from a scratch deck, not committed, which holds the circuit of the op bench with device probes. The simulated figures come from scratch ngspice runs of the ac bench and of the slew deck of ``celdra compare`` on the schematic at tt at the same commit. The predicted figures come from the committed predictions and from ``celdra size opamp1`` at that commit.

.. list-table::
   :header-rows: 1

   * - Figure
     - Hand calculation
     - Value at tt
     - Simulated at tt
   * - Cc, one output (two branches)
     - 2 (11.02 um)2 1.5 fF/um2 plus edges
     - 368 fF
     -
   * - Rz, one branch
     - 4 (260 Ohm 54.57 um / 0.512 um + 140 Ohm)
     - 111.4 kOhm
     -
   * - gm1
     - input device at 2.27 uA
     - 49.6 uS
     -
   * - gm1 / (2 pi Cc)
     - Miller estimate of the unity-gain frequency
     - 21.4 MHz
     - 26.0 MHz (ac bench)
   * - gm2
     - gm(XMoutp) + gm(XMoutn) at Iq = 3.41 uA
     - 98.8 uS
     -
   * - Miller zero
     - 1 / (2 pi Cc (Rz/2 - 1/gm2))
     - 9.5 MHz
     - 9.45 MHz (predicted)
   * - first-stage gain
     - gm1 times (gm/gds of XMcn times the rds of XMsink and XMin in parallel) in parallel with (gm/gds of XMcp times the rds of XMsrc)
     - 254 (48.1 dB)
     - 49.7 dB (ac bench, to Y)
   * - second-stage gain
     - gm2 / (gds(XMoutp) + gds(XMoutn))
     - 36.3 (31.2 dB)
     - 35.6 dB
   * - supply current
     - 0.5 (reference) + 6 x 0.25 (bias feeds and stacks) + 0.32 (CMFB control) + 4.54 (tail) + 2 x 1.24 (summing) + 2 x 3.41 (output)
     - 16.16 uA
     - 16.19 uA (op bench)
   * - slew rate of the rising output
     - tail / (2 Cc)
     - 6.2 V/us
     - 7.0 V/us (slew deck of ``celdra compare``)
   * - slew rate of the falling output
     - Iab / Cc, with Iab the current of XMsrc (1.24 uA)
     - 3.4 V/us
     - 3.5 V/us (slew deck of ``celdra compare``)
   * - static common-mode error per sigma of XMrefn
     - sigma(VT) = 3.877 mV um / sqrt(1.55 um 8 um) = 1.101 mV, times gm/ID of the sinks (18.20) times 2 Isink (7.012 uA) over 4 gm(XMcm) (25.28 uS)
     - 5.56 mV
     - 5.43 mV (predicted)

The tail current in the supply sum is the total that the CMFB sets (3.26 uA from XMtail and 1.28 uA from XMtailcm), which equals 2 (Isink - Isrc) at the operating point. The hand calculation of the DC gain (79.3 dB) lies 6.0 dB under the simulated 85.3 dB, and 4.4 dB of that lies in the second stage. Its formula assumes that X and Y move alike, but in the ac run X moves 7.5 dB more than Y at 1 Hz (57.2 against 49.7 dB), so the gate of XMoutp moves 2.37 times as far as the gate of XMoutn. Weighting gm(XMoutp) by that ratio raises the second stage by 4.4 dB to the simulated 35.6 dB. The Miller estimate of the unity-gain frequency lies below the simulated one because the zero lies below the crossover, where each Miller branch acts partly as Rz.

Figures
-------

The schematic figures were printed by ``signoff sim signoff/opamp1.toml BENCH --schematic`` at commit 9830803, those with phi1 high at commit de072a0 (``--at phi1_high=1``) and the settling figures by ``celdra compare`` at commit 41f14ce, whose settle deck is the settle bench. The extracted figures come from ``make crossings`` at commit 41f14ce. The netlist and layout of all these runs are those of commit 18dc1b8. The extracted netlist has the wiring capacitance of the layout (parasitics "c").

.. list-table::
   :header-rows: 1

   * - Figure
     - Row limit
     - Schematic tt / ss_hot / ff_cold
     - Extracted tt / ss_hot / ff_cold
   * - ac.gain_db
     - at least 70
     - 85.3 / 82.5 / 89.0
     - 85.4 / 82.7 / 89.1
   * - ac.gbw_mhz
     - at least 20
     - 26.0 / 22.3 / 28.4
     - 24.0 / 20.8 / 26.3
   * - ac.pm_deg
     - at least 55
     - 67.8 / 71.9 / 64.1
     - 63.1 / 67.2 / 59.6
   * - ac.gbw_mhz with phi1 high (row gbw_phi1)
     - at least 20
     - 27.1 / 23.3 / 29.5
     - 25.4 / 21.9 / 27.6
   * - ac.pm_deg with phi1 high (row phase_margin_phi1)
     - at least 55
     - 67.0 / 70.3 / 63.7
     - 61.3 / 64.4 / 58.5
   * - op.supply_ua at 1.2 V
     - at most 20
     - 16.2 / 17.5 / 14.0
     - 16.1 / 17.5 / 13.9
   * - op.supply_ua, mean plus 3 sigma, 50 samples at tt
     - at most 20
     - 18.2
     - 18.1
   * - offset.offset_mv, 3 sigma, 50 samples at tt
     - within 6 of zero
     - -2.8 to 2.8
     - -4.2 to 3.8
   * - settle.settle_ns
     - at most 156
     - 107.3 / 110.0 / 83.7
     - 110.9 / 109.3 / 87.6
   * - settle.end_error_pct, 134 ns after the step (row settle_end_error)
     - within 0.1 of zero
     - not run
     - -0.016 / -0.025 / 0.010
   * - settle.cm_ring_mv (the common-mode jump)
     - under 100 for settle_ns to be printed
     - 39.5 / 30.5 / 39.9
     - 40.4 / 35.2 / 41.1
   * - noise.noise_uvrms (stretch)
     - at most 20
     - 20.4 / 23.3 / 17.0
     - 20.4 / 23.3 / 17.0
   * - cmclk.cm_error_mv
     - within 50 of zero
     - 4.1 / 7.1 / 1.5
     - -29.3 / -21.4 / -39.4
   * - startup.cm_error_mv, every start
     - within 50 of zero
     -
     - 1.8 to 3.4 / 6.7 to 8.8 / -5.4 to -3.8
   * - startup.cm_error_mv, every start of 50 samples at tt
     - within 50 of zero
     -
     - -19.9 to 26.0
   * - opamp1.area_um2 (stretch)
     - none
     -
     - 17383

Every binding row of the specification and every row of the project is met after extraction at the three corners; the stretch row of the noise is not (below). The settle bench holds phi2 high from the step to the end of its window, as the integrating phase does, and reads the final value 2 us after the step, so settle_ns is the step response within that phase. After extraction the cell settles in 87.6 to 110.9 ns at the three corners. The row settle_end_error reads the error 134 ns after the step, where phi2 falls in the running clock, and it lies within 0.025 % there.

After extraction each output couples to the inverted clock of its own half, so the clock edges after the integrating phase still move the differential output (R27 of the design review). In a scratch run at tt of the settle bench as it was before commit 41f14ce, whose clocks kept running (the same deck with its transient lengthened to 8.45 us), the phi2 falling edge moved the output by 0.12 mV and the phi1 rising edge, 156 ns after the step, by up to 0.99 mV (0.33 % of the step, 15 ns after the edge). The output came back within 0.1 % of the value of the following phi1 phase 35 ns after that edge, and the edges left it 0.10 mV (0.03 % of the step) from where it stood 134 ns after the step. This is a shift of the held output in the next phase, not part of the step's settling. The stretch row of the noise is missed at tt and ss_hot, as it was by the first cut (20.7 and 23.7 uV there).

Common-mode jump and static common mode
---------------------------------------

The settle bench holds the integrator's input common mode only until the cycle of the step, so during the step each output carries 1 pF plus CI in series with CS and the input, as in the integrating phase (R31 of the design review). The input common mode then follows the output common mode by CI/(CI + CS + Cin), 0.88 at tt, which tests/follow.test holds within 20 %. The common-mode jump of the step is at most 40 mV on the schematic and 41 mV after extraction, against a design target of 60 mV and the bench's guard of 100 mV. Both edges give the same jump to 0.1 mV.

The static output common-mode error is Vf0 - Vb. ``celdra size`` predicts its mean and its sigma over mismatch at every corner (designs/opamp1/predicted.tsv, rows cm_error_mv and cm_error_sigma_mv), and ``celdra compare`` holds the sigma to the 50 supply samples at tt.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - ss_cold_low
     - ff_hot_low
   * - predicted vf - vb (mV)
     - 3.4
     - 11.5
     - -7.9
     - -9.1
     - 16.3
   * - predicted sigma (mV)
     - 6.6
     - 6.4
     - 6.9
     - 8.3
     - 6.0
   * - predicted mean minus and plus three sigma (mV)
     - -16.5 to 23.4
     - -7.7 to 30.8
     - -28.5 to 12.8
     - -34.0 to 15.8
     - -1.8 to 34.5

The mean plus or minus three sigma lies within the design target of 35 mV at every corner and crossing. Over the 50 samples at tt the static error has a mean of 0.70 mV and a sigma of 7.05 mV (``celdra compare`` at commit 9830803), against 3.4 and 6.6 mV predicted. The first cut had a sigma of 14.35 mV over the same seeds, and the third attempt's continuation 25.4 mV.

Headroom
--------

``celdra size`` checks every device that must stay saturated against VDS of VDSsat plus 50 mV, and the output devices against the 0.15 V of output swing. At the three corners of the specification the adopted design falls short in these places, which stand in signoff/pending with their figures:

.. list-table::
   :header-rows: 1

   * - Device
     - tt
     - ss_hot
     - ff_cold
   * - XMcn1, XMcn2 (Y - F)
     - 73.8 mV short
     - 81.2 mV short
     - 67.1 mV short
   * - XMnstkp (PMOS stack sink)
     - met
     - 36.4 mV short
     - met
   * - XMabn, XMabp (X - Y)
     - met
     - 14.3 and 7.8 mV short
     - met
   * - XMoutp (output swing)
     - 4.3 mV short
     - 26.3 mV short
     - met
   * - XMoutn (output swing)
     - met
     - 13.8 mV short
     - met

The NMOS cascode runs 17 to 31 mV under its VDSsat in the tool's model at these corners (10 to 31 mV under the VDSsat that ngspice reports, operating points of the schematic at commit 18dc1b8), because node F is placed for the sinks at fast and hot (see Circuit). Every other device is saturated, and its shortfall is of the 50 mV margin. The weaker PMOS output device needs a larger Vsg, which leaves less room between X and Y and on the PMOS stack sink at ss_hot, and its VDSsat at Iq takes more of the output swing.

Crossings
---------

The specification's ranges allow crossings beyond its three corners, and ``make crossings`` runs every bench on the extracted netlist at 16 of them, with the sampled rows repeated at each crossing. The crossings are slow and cold at 1.08 V (ss_cold_low), typical and hot at 1.2 V with typical passives (tt_hot), fast and hot at 1.08 V, 1.2 V and 1.32 V with bcs passives (ff_hot_low, ff_hot_mid, ff_hot_high) and with wcs passives (ff_hot_low_wcs, ff_hot_mid_wcs, ff_hot_high_wcs), and the passives against the transistors: slow transistors with bcs passives at 1.08 V and 85 C, 27 C and -40 C and at 1.2 V and 85 C and 27 C (ss_passives_bcs, ss_passives_bcs_room, ss_passives_bcs_cold, ss_passives_bcs_mid, ss_passives_bcs_room_mid), and fast transistors with wcs passives at 1.32 V and -40 C and 27 C and at 1.2 V and -40 C (ff_passives_wcs, ff_passives_wcs_room, ff_passives_wcs_mid). The ac bench runs once with phi2 high, where Csw loads the outputs, and once with phi1 high, where it does not, as in the integrator's other phase. The run writes reports/opamp1_crossings.md with the worst figure of every row at every place. The figures below come from ``make crossings`` at commit 4adf339, which took 124 min 35 s with eight jobs, with the unit tests and scratch simulations running beside it for part of that time.

.. list-table::
   :header-rows: 1

   * - Crossing
     - DC gain (dB)
     - gbw (MHz)
     - Phase margin (deg)
     - gbw, phi1 high (MHz)
     - Phase margin, phi1 high (deg)
     - Settling (ns)
     - Error 134 ns after the step (%)
   * - ss_cold_low
     - 83.74
     - 22.28
     - 62.26
     - 22.39
     - 61.47
     - 118.5
     - -0.0346
   * - ff_hot_low
     - 81.7
     - 20.33
     - 64.36
     - 21.38
     - 63.68
     - 104.9
     - -0.0009
   * - ff_hot_mid
     - 82.57
     - 21.64
     - 64.2
     - 22.78
     - 63.41
     - 97
     - 0.0040
   * - ff_hot_high
     - 83.35
     - 22.87
     - 63.89
     - 24.1
     - 62.97
     - 95.1
     - 0.0021
   * - ff_hot_low_wcs
     - 81.7
     - 24.41
     - 61.83
     - 25.95
     - 59.52
     - 145.9
     - -0.1719 (missed)
   * - ff_hot_mid_wcs
     - 82.57
     - 26.06
     - 60.13
     - 27.7
     - 57.73
     - 151.3
     - -0.2078 (missed)
   * - ff_hot_high_wcs
     - 83.35
     - 27.59
     - 58.52
     - 29.31
     - 56.02
     - 155.3
     - -0.2359 (missed)
   * - ss_passives_bcs
     - 82.65
     - 17.4 (missed)
     - 65.98
     - 18.21 (missed)
     - 64.83
     - 146.3
     - -0.2509 (missed)
   * - ss_passives_bcs_room
     - 83.38
     - 18.39 (missed)
     - 64.57
     - 18.96 (missed)
     - 62.98
     - 142.2
     - -0.2059 (missed)
   * - ss_passives_bcs_cold
     - 83.74
     - 18.8 (missed)
     - 60.76
     - 18.92 (missed)
     - 60
     - 142.3
     - -0.2379 (missed)
   * - ss_passives_bcs_mid
     - 83.69
     - 18.74 (missed)
     - 66.04
     - 19.71 (missed)
     - 65.23
     - 123.6
     - -0.0452
   * - ff_passives_wcs
     - 89.08
     - 31.13
     - 54.65 (missed)
     - 32.95
     - 52.26 (missed)
     - 140.9
     - -0.1398 (missed)
   * - ff_passives_wcs_room
     - 86.91
     - 29.76
     - 56.46
     - 31.57
     - 53.95 (missed)
     - 149.9
     - -0.1970 (missed)
   * - ff_passives_wcs_mid
     - 88.22
     - 28.53
     - 57.07
     - 30.2
     - 54.74 (missed)
     - 136.2
     - -0.1126 (missed)
   * - tt_hot
     - 83.94
     - 22.51
     - 64.91
     - 23.87
     - 63.3
     - 111.1
     - -0.0203
   * - ss_passives_bcs_room_mid
     - 84.62
     - 19.98 (missed)
     - 64.68
     - 20.97
     - 63.42
     - 114.3
     - -0.0097

Every miss at a crossing is listed in signoff/pending with its figure. With the passives against the transistors the zero moves with Rz on rppd while the output pole follows gm2 (R34 of the design review). gbw misses at the four slow crossings with bcs passives in both phases (17.40 to 19.71 MHz) and at ss_passives_bcs_room_mid with phi2 high (19.98 MHz, 20.97 MHz with phi1 high), and the phase margin at the three fast crossings with wcs passives, worst with phi1 high (52.26 deg at ff_passives_wcs). Cc and Rz trade the one row against the other, a wider output stage costs supply current that the supply rows do not have, and a MOS in place of Rz slows the large step, so the misses stay listed.

Settling holds at every corner and crossing (87.6 to 155.3 ns), with 0.7 ns to spare at ff_hot_high_wcs. Where settle_ns exceeds the 134 ns of the integrating phase, at the slow, 1.08 V crossings with bcs passives and at the fast crossings with wcs passives, the output is 0.11 to 0.25 % from its final value when phi2 would fall, so the row settle_end_error misses there and is listed. With node F placed for the sinks (see Circuit), gbw holds at every fast and hot crossing, though with only 0.33 MHz to spare at ff_hot_low. The supply current of the mismatch samples at 1.2 V misses at 85 C at typical as well as fast transistors, with 20.31 uA at tt_hot and 20.88 uA at fast and hot. At 85 C the class-AB loops raise Iq to 4.4 uA a side at tt and about 4.5 uA at fast, and the sinks, whose VDS at node F now lies near that of XMrefn, carry 3.60 uA each at tt, so the CMFB sets the tail to 4.74 uA. A sink unit less lowers the figure at tt_hot under 20 uA but costs phase margin after extraction, so the misses stay listed (R40 of the design review). Every sampled start comes up within 50 mV of vcm at every crossing, the nearest to the limit at ss_passives_bcs_cold (-49.57 mV in sample 25). In this run the cmclk bench found no operating point at ss_passives_bcs_room_mid with 500 iterations for its start, so signoff gave the rows cm_clocked and cm_clocked_swing no figure, and every crossing's cm_clocked row stands in signoff/pending as not printed. The bench now allows 5000 iterations, with which ``signoff sim`` on the extracted netlist gives -41.3 mV there, and the crossing run has not been repeated with it. The other runs of the bench place the clocked common mode 46.9 mV below vdd/2 at ss_cold_low and 53.1 mV below it at ss_passives_bcs_cold, a miss, because the NMOS cascode has the least room at slow, cold and 1.08 V.

Start-up
--------

The start-up bench (benches/startup.sp) ramps vdd from 0 V in 1 us with the clocks running, and the reference current follows the ramp 0.5 us later. It starts five times from the states in the table below, and reads the output common mode and the differential output over the 21st clock cycle after the reference has settled. Each hold is applied through a bench switch (1 kOhm on vf, 10 Ohm on each output) that opens to 1 TOhm 10 ns after the ramp ends. Resistors of 10 MOhm close a differential gain of -1, so the differential output shows whether one half has latched.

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

After extraction the cell comes up within 8.9 mV of vcm from every start at the three corners, and the 50 mismatch samples at tt lie between -19.9 and 26.0 mV from each of the five starts (``signoff run`` at commit 18dc1b8). At ss_cold_low it comes up within 20.3 mV (``make crossings`` at commit 9830803).

The planted patch tests/faults/startup_cmfb_latch.patch adds a PMOS that pulls the CMFB mirror node pcm down while outp sits low. In a scratch copy of the adopted design with the patch, whose layout was rebuilt with the device, ``signoff sim signoff/opamp1.toml startup --corner tt`` on the extracted netlist gave -599.9 mV from all five starts and in all 50 samples, which fails startup_cm. The cmclk bench of that copy finds the latched state at tt (-599.9 mV) and the state near vcm at ss_hot (-18.9 mV), so the patched cell has both.

Operating point
---------------

The switched-capacitor CMFB has no DC path while its clocks are held (phi2 high), so every DC and AC bench drives vf from a behavioural servo on the output common mode. The op and offset benches run no AC analysis, so their servo and their differential loop act directly, and they switch off ngspice's transient operating point (``optran 1 1 1 0 10u 0``). A point that direct iteration, gmin stepping and source stepping cannot reach then voids the run instead of standing for the cell's state. The ac and noise benches need the common-mode loop open in their band, so they keep the servo's 1 MH inductor, which is a short at DC. They run an op analysis first and print the voltage across the inductor (servo_drop_mv). Rows servo_drop and servo_drop_noise hold it within 1 mV at every corner, because a point at equilibrium carries none. The cmclk bench, a transient from an operating point, also keeps the transient operating point off and allows 5000 iterations for it, because at ff_cold its start was otherwise reached only by the fallback and at ss_passives_bcs_room_mid gmin stepping completes only with more than 500. The op bench starts its iteration from a nodeset of the outputs at vcm, and the cmclk bench from one at vcm plus and minus vdiff/2, where its sources force them. Without them direct iteration, gmin and source stepping all failed in one mismatch sample of the op bench at ss, -40 C, 1.2 V with bcs passives and in the cmclk bench at ss, 1.08 V, 27 C with bcs passives. A nodeset only starts the iteration, so the point found is still an equilibrium, and at tt and ff_cold the runs give the same figures with and without it.

The test deck tests/cases/servo_fallback_op.sp keeps the first cut's op bench with its inductor and the servo gain raised from 200 to 2000, and prints the voltage across the inductor as servo_drop_mv. ``make scratch`` runs it in a copy of the project in place of benches/ac.sp at ss_cold_low on the extracted netlist, where it must miss the row servo_drop. In ``make scratch`` at commit 7cea4a1 the run fell back to ngspice's transient operating point (its log shows "Transient op started"), and signoff reported servo_drop missed at -439.8 mV (out_cm_error -540.0 mV).

Common-mode transfer
--------------------

The cmtransfer bench (benches/cmtransfer.sp) checks that the CMFB mirror has a single static transfer. vf is forced and swept from 0 V to vdd and back, with the clocks held and the same differential DC loop as the op bench. Each direction is one DC sweep, so every point starts from the one before and a hysteresis branch would show. Two coarse sweeps in 5 mV steps find each crossing, and each fine sweep then steps by 20 uV there, widening towards the rails. The bench prints the vf at which the output common mode crosses vcm in each direction (vf_up_v, vf_down_v), and the row cm_transfer holds their difference (vf_gap_mv) within 5 mV at every corner. With vf near vdd the outputs sit on the rail, where the default iteration limits left points of both coarse sweeps unsolved at the low-supply crossings, so the bench allows 500 iterations at each point.

.. list-table:: Crossings of the common-mode transfer on the extracted netlist (``signoff sim signoff/opamp1_crossings.toml cmtransfer``, benches of commit 8121103)
   :header-rows: 1

   * - Corner
     - Upward crossing (V)
     - Downward crossing (V)
   * - tt
     - 0.24113
     - 0.24113
   * - ss_hot
     - 0.24546
     - 0.24546
   * - ff_cold
     - 0.23823
     - 0.23823
   * - ss_cold_low
     - 0.30633
     - 0.30633
   * - ff_hot_low
     - 0.15560
     - 0.15560
   * - ss_passives_bcs
     - 0.24546
     - 0.24546
   * - ff_passives_wcs
     - 0.23823
     - 0.23823

The op bench's servo holds the cell at the same vf (servo_vf_v 0.24313 V at tt on the schematic), and tests/cmtransfer.test runs both benches on the schematic at tt and holds each crossing within 5 mV of servo_vf_v, which catches a swapped sweep direction or a crossing read at the wrong level.

.. figure:: figures/cm_transfer_tt.png

   Output common mode minus vcm against the forced vf, at tt on the schematic netlist, with vf swept up and then down. The close-up on the right is centred on the upward crossing. Drawn by doc/figures/cm_transfer.tcl (``make doc/figures/cm_transfer_tt.png``).

When a point of a sweep does not converge, ngspice solves it again from scratch with gmin or source stepping, which gives a true operating point. In a cell with a single equilibrium such a restart cannot open a gap, but inside a bistable region it could land on either branch, so the bench can understate a hysteresis.

The planted patch tests/faults/cmfb_hysteresis.patch adds a weak PMOS (W 0.15 um, L 14 um) from pcm to vss with its gate on outp, which draws current from pcm while the outputs sit low. ``make scratch`` runs the cmtransfer bench at tt on a patched copy of the project, whose layout is rebuilt with the device. In ``make scratch`` at commit 7cea4a1 the downward crossing moved to 0.23013 V and the row cm_transfer was missed by 11.0 mV on the extracted netlist. In separate runs of the cmtransfer bench on the same copy, outside ``make scratch``, the gap is 1.66 mV at ss_hot and 56.5 mV at ff_cold. The patch is not a fault entry of the configuration, because the specification names no such fault.

History
-------

The first cut (designs/opamp1/study/first_cut.tcl) was sized from the budgets and single-device runs, with Cc of 735 fF per output and Rz of 89.9 kOhm, which put the Miller zero at 4.8 MHz, far below the crossover. It met every row of the three corners after extraction except settling (203 to 272 ns), because of slewing and the slow doublet near the zero (R15 and R16 of the design review). Its last figures stand in the reports of commit d8369a7.

Three compensations were then tried from intents in designs/opamp1/study, and their figures are in the guide of commit d8369a7.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Why it was not adopted
   * - 1 (attempt1_low_gm1)
     - tail 3 uA and Iab 1.5 uA, Cc 174 fF, zero at the output pole
     - the pole of Rz/2 with the capacitance of X and Y fell near the crossover (predicted 34.7 degrees at ff_cold)
   * - 2 (attempt2_zero_at_pole, attempt2b_symmetric_slew)
     - first-cut bias, Cc 299 fF from gm1/Cc, zero at 0.8 times the output pole
     - the settle bench, which then held the input common mode, rang in its common mode (R26), and the phase margin at ff_cold missed
   * - 3 (attempt3_low_cmfb_gain, attempt3_closure_candidate, attempt3_cmfb_balanced)
     - Cc for 22 MHz at ss_hot, zero at 0.8 to 0.9 times the output pole, CMFB gain cut through the mirror and then through the gm/ID of XMcm
     - the continuation settled in 169 to 176 ns after extraction but missed startup_cm_mismatch (-71.1 mV), because the lower gm/ID of XMcm widened the static common-mode spread (R28, R32), and its layout still coupled the clocks into the outputs (R27)

With the settle bench mended (R31) the continuation's common-mode jump came to 103.5, 104.0 and 94.7 mV on the schematic at tt, ss_hot and ff_cold, past the guard of 100 mV. The adopted design starts from it. A scan of the output devices on the schematic settle bench showed that the jump follows the balance of the two pulls after the kick of the step, not the slew of the halves (R36).

.. list-table:: Common-mode jump of the settle bench on the schematic (scratch runs of the settle deck of ``celdra compare``, bench of commit 467bea2)
   :header-rows: 1

   * - Sizing
     - Output devices (gm/ID at L)
     - tt / ss_hot / ff_cold (mV)
   * - attempt 3 continuation
     - Moutn 15 at 0.5 um, Moutp 19.68 at 0.25 um
     - 103.5 / 104.0 / 94.7
   * - attempt 2b (equal slew of both halves)
     - its own
     - 125.4 / 122.7 / 92.2
   * - continuation
     - Moutn 18 at 0.5 um
     - 51.6 / 54.7 / 48.0
   * - continuation
     - Moutn 21 at 0.5 um
     - 29.7 / 28.3 / 36.6
   * - continuation with XMcm at 21 and long mirror units
     - Moutp 14 at 0.25 um (adopted)
     - 44.1 / 35.8 / 50.2
   * - continuation with XMcm at 21 and long mirror units
     - Moutp 12 at 0.25 um
     - 52.5 / 54.4 / 51.3

A wider Moutn shrinks the jump as much, but it lowers Y = Vgs(Moutn) until the NMOS cascode leaves saturation at tt (25 mV below VDSsat with Moutn at a gm/ID of 21), so the PMOS pull-up was weakened instead. The divider on vf then took the jump to 37.8, 32.3 and 39.5 mV and gave the common-mode loop its margin, and the long XMrefn and XMpn with XMcm at a gm/ID of 21 took the static sigma from 25.3 to 7.0 mV. Units of 10 um in the NMOS family and 8 um in the PMOS family gave 6.6 mV too, but the cell then came up so slowly that every start of the start-up bench read about -465 mV at tt, with nref still rising 6 us after the ramp, and with the fixed tail at 3.25 uA the tool predicted a static mean of -16.2 and -19.7 mV at ff_cold and ss_cold_low, so the fixed tail was cut to 3.0 uA. The scratch sizings above were made by a copy of the tool that printed its misses instead of refusing, from intents that differ from the committed one in the lines named, and none of them is committed.
