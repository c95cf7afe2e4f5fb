opamp1 first cut
================

opamp1 is the op-amp of the first integrator. It is a fully differential two-stage Miller op-amp with a PMOS input pair, a folded-cascode summing stage, a floating class-AB control and a push-pull output, and its output common mode is held by a switched-capacitor CMFB. This first cut is sized from the budgets and single-device runs, without the sizing tool. Its netlist is designs/opamp1/opamp1.spice, which gives every W, L, finger count and unit count, so the sizes are not repeated here.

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

Every current comes from ibias through two mirror families built from unit fingers, because the kit's narrow-width effect spoils a mirror whose devices have different finger widths (a 1 um reference against a 5.5 um sink gave 14.7 times the current instead of 11 times). The PMOS family uses fingers of 2 um by 4 um at 0.25 uA each. XMref has two, the fixed tail XMtail has thirteen (3.25 uA), each summing source XMsrc has four (1.0 uA), and the feeds of the NMOS reference, the NMOS stack, the NMOS cascode bias and the CMFB replica have one each. The NMOS family uses fingers of 1 um by 4 um. XMrefn has one and each sink XMsink has thirteen (3.25 uA).

The CMFB control XMcm drives the diode XMcmd, which XMtailcm mirrors four times into the tail. The loop sets the tail so that the sinks balance the sources, tail = 2 (Isink - Isrc), which needs 1.0 uA from XMtailcm at the typical corner. XMcm then carries the 0.25 uA of the replica XMcmr, so Vf sits at Vb and the clocked common mode sits at vcm.

The cascode gates come from two-transistor stacks. The upper device of each stack is matched in current density to its cascode, and the lower device is wide, so the sink's VDS (node F) equals the Vgs of XMbcn2 and the source's VSD equals the Vsg of XMbcp2. XMbcp1 is drawn at a quarter of the cascode's current density, which lifts node G by about 40 mV.

The class-AB loops follow Vgs(XMstkn1) + Vgs(XMstkn2) = Vgs(XMabn) + Vgs(XMoutn) and the PMOS twin. The summing current is 1.0 uA a side, twice the plan's 0.5 uA, because at 0.5 uA the cascodes' gm put a pole at node F near the unity-gain frequency. The stack ratios were then set for a quiescent current Iq near 4 uA a side.

The CMFB switches at the outputs and at vcm are transmission gates, clocked by two inverters in the cell. A switch made of an NMOS alone cannot pass a high output at slow, cold, 1.08 V (see Second review in the design review table), while the vb and vf plates sit near 0.25 V, where an NMOS switch conducts.

Each Miller branch is one cap_cmim of 11.6 um by 11.6 um in series with four straight rppd segments of 0.5 um by 45 um. Every segment is a straight resistor, because the kit's LVS adds at least one width to a bent resistor that no PCell drew.

Hand calculation
----------------

The hand calculation uses the kit's capacitor density (1.5 fF/um2 plus 40 aF/um of edge), the rppd sheet (260 Ohm per square, 35 Ohm um per head) and device figures from single-device ngspice operating points at tt (gm and gds of each device at its own bias).

.. list-table::
   :header-rows: 1

   * - Figure
     - Hand calculation
     - Value at tt
   * - Cc, one output (two branches)
     - 2 (11.6 um)2 1.5 fF/um2 plus edges
     - 407 fF
   * - Rz, one branch
     - 4 (260 Ohm 45 um / 0.506 um + 140 Ohm)
     - 93 kOhm
   * - gm1
     - input device at 2.2 uA, gm/ID 22 per volt
     - 47.9 uS
   * - gm1 / (2 pi Cc)
     - Miller estimate of the unity-gain frequency
     - 18.7 MHz
   * - gm2
     - gm(XMoutp) + gm(XMoutn) at Iq = 3.8 uA
     - 135 uS
   * - p2
     - gm2 / (2 pi (1 pF + Cfix + Csw))
     - 18.7 MHz
   * - Miller zero
     - 1 / (2 pi Rz Cc/2)
     - 8.4 MHz
   * - first-stage gain
     - gm1 times (gm/gds of XMcn times rds of XMsink and XMin) in parallel with (gm/gds of XMcp times rds of XMsrc)
     - 368 (51.3 dB)
   * - second-stage gain
     - gm2 / (gds(XMoutp) + gds(XMoutn))
     - 48.8 (33.8 dB)
   * - DC gain
     - product of the two stages
     - 85.1 dB
   * - supply current
     - 0.5 (reference) + 7 x 0.25 (bias feeds, stack sinks and CMFB control) + 4.25 (tail) + 2.0 (summing) + 2 x 4.0 (output)
     - 16.5 uA

The Miller zero lies below p2 and below the Miller estimate of the unity-gain frequency. Above the zero each Miller branch acts as Rz more than as Cc, so the measured unity-gain frequency lies above gm1 / (2 pi Cc) and follows gm2 as much as gm1. This regime makes the unity-gain frequency depend on temperature twice, through gm1 and gm2 (both in weak or moderate inversion at a fixed bias current), which is why the first cut misses the gbw row at ss_hot and the phase margin row at ff_cold.

Schematic figures
-----------------

The figures below were printed by ``signoff sim signoff/opamp1.toml BENCH --schematic`` for the benches op, ac and cmclk on the netlist of this first cut, run on 2026-12-23.

.. list-table::
   :header-rows: 1

   * - Figure
     - Row limit
     - tt
     - ss_hot
     - ff_cold
   * - ac.gain_db
     - at least 70
     - 90.1
     - 86.8
     - 94.2
   * - ac.gbw_mhz
     - at least 20
     - 26.1
     - 19.2
     - 35.9
   * - ac.pm_deg
     - at least 55
     - 62.6
     - 70.3
     - 52.3
   * - op.supply_ua at 1.2 V
     - at most 20
     - 16.3
     - 16.5
     - 15.6
   * - cmclk.cm_error_mv
     - within 50 of zero
     - -3.9
     - -7.1
     - 1.8

The 50 mismatch samples at tt gave a supply current of 18.4 uA at mean plus three sigma (sigma 0.68 uA), and every sample's differential output stayed within 2.6 mV of zero. The hand calculation of the DC gain lies 5 dB under the simulated 90.1 dB and the supply current 0.2 uA over the simulated 16.3 uA.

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
     - 21 mV
     - 23 mV
     - 16 mV
   * - XMcp1, XMcp2 (PMOS cascode)
     - 30 mV
     - 33 mV
     - 28 mV
   * - XMsink1, XMsink2
     - more than 50 mV
     - 32 mV
     - more than 50 mV

At the crossing ff, 85 C, 1.08 V the first cut loses its operating point: node F falls to 0.12 V, the sinks leave saturation and the output stage turns off. The crossing runs are on the pending list, and the sizing engine's headroom check is meant to refuse such a sizing.
