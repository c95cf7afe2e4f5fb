Clocked CMFB check
==================

The clocked CMFB check runs the cmclk bench (benches/cmclk.sp) on the schematic netlist of opamp1 at a corner of its own and a differential output of its own. The bench runs 40 cycles of non-overlapping 3.2 MHz clocks, while ideal bench sources force the differential output, and averages the output common mode over the last two cycles. signoff runs the same bench on the extracted netlist at the three corners of the specification, and the check adds the crossings and the planted faults. A run passes when this common mode stays within 50 mV of vdd/2 and the differential output comes within 20 mV of the forced value. With the PMOS halves of the four output and vcm switches removed in a test copy, the check fails at ss_cold (ss, -40 C, 1.08 V) with a 0.7 V differential output, and a vb lowered by 100 mV in another copy raises the figure at tt by 100.7 mV, which confirms its sign and scale. You run it as part of ``tclsh tests/all.tcl``, and the figures below come from that run on 2026-12-23.

.. list-table::
   :header-rows: 1

   * - Netlist
     - Corner
     - Forced output (V)
     - Common-mode error (mV)
     - Reached output (V)
     - Result
   * - opamp1
     - ss_cold
     - +0.7
     - 1.45
     - 0.700
     - pass
   * - opamp1
     - ss_cold
     - -0.7
     - 1.45
     - -0.700
     - pass
   * - opamp1
     - tt
     - 0
     - -2.15
     - 0.000
     - pass
   * - opamp1
     - ss_hot
     - +0.7
     - -9.25
     - 0.700
     - pass
   * - NMOS-only switches
     - ss_cold
     - +0.7
     - 200.47
     - 0.679
     - fails, as expected
   * - vb 100 mV low
     - tt
     - 0
     - 98.50
     - 0.000
     - moves by 100.66, as expected
