* opamp1 settle bench: 0.1 % settling of a 0.3 V differential output step in the first-integrator configuration
* CS1 = 1 pF drives each input and CI1 = 8 pF feeds each output back to the opposite input, so the
* feedback factor is near 0.88. The CMFB runs from its own clocks with no servo, and 20 clock cycles
* pass before the step. A common-mode current source holds the input common mode until the cycle of
* the step and then lets it float, as the inputs of the integrator float while it integrates. A DC
* loop through a 1e9 s low-pass sets the balanced operating point and stays frozen during the
* transient. The step comes at the phi2 rising edge of cycle 20, and the clocks then stop with phi2
* high and phi1 low, so that the whole bench window lies in the integrating phase. The final value is
* the mean over the 25 ns that end 2 us after the step, and settle_ns is the last time before that
* window at which the output lies outside 0.1 % of the step from it.
* end_error_pct is the differential output's error from the final value 134 ns after the step, where
* phi2 falls in the running clock, in percent of the step. settle_ns and end_error_pct are printed
* only while the clocked output common mode stays within 50 mV of vcm before the step and rings by
* less than 100 mV during it.

xdut vdd vss inp inn outp outn vcm ibias phi1 phi2 opamp1

* supplies, reference and loads
vsup vdd 0 {vdd}
vgnd vss 0 0
vvcm vcm 0 {vdd/2}
iref ibias 0 0.5u
cloadp outp 0 1p
cloadn outn 0 1p

* non-overlapping clocks, 3.2 MHz, with phi2 high at the operating point as in the DC benches
* From 6.5 us, where phi1 is low and phi2 high in the running clocks, the clocks hold those levels.
* (ngspice's pulse with a count of pulses stopped the run at its end time with "timestep too small".)
vclk1 clk1 0 pulse(0 {vdd} 21n 1n 1n 134.25n 312.5n)
vclk2 clk2 0 pulse({vdd} 0 0 1n 1n 176.25n 312.5n)
bphi1 phi1 0 v = time < 6.5u ? v(clk1) : 0
bphi2 phi2 0 v = time < 6.5u ? v(clk2) : vdd

* integrator capacitors and a 1.2 V step on each sampling plate at the phi2 edge of cycle 20
csp inp sp 1p
csn inn sn 1p
cip inp outn 8p
cin inn outp 8p
vsp sp 0 pwl(0 0 6.42725u 0 6.42825u 1.2)
vsn sn 0 pwl(0 1.2 6.42725u 1.2 6.42825u 0)

* DC operating point, input common mode at 0.30 V
efb fb 0 outp outn 1
rfb fb fbl 1g
cfb fbl 0 1
ebp bp 0 value={0.30 - 0.5*v(fbl)}
ebn bn 0 value={0.30 + 0.5*v(fbl)}
rbp bp inp 1g
rbn bn inn 1g

* input common mode held at 0.30 V by equal currents into both inputs, which leave the difference free
* The hold falls from 1 mS to 1 nS at 6.4 us, so that during the step each output carries 1 pF plus
* CI in series with CS and the input, as in the integrating phase.
vhold hold 0 pwl(0 1 6.4u 1 6.401u 1u)
gcmp 0 inp value={1m*v(hold)*(0.30 - 0.5*(v(inp)+v(inn)))}
gcmn 0 inn value={1m*v(hold)*(0.30 - 0.5*(v(inp)+v(inn)))}

* start the CMFB node near its steady state
.ic v(xdut.vf)=0.25
.option reltol=1e-4

.control
tran 0.2n 8.43u
let cm = (v(outp)+v(outn))/2
let vdo = v(outp)-v(outn)
meas tran cm_before avg cm from=6.1u to=6.4u
meas tran cm_high max cm from=6.42725u to=6.61u
meas tran cm_low min cm from=6.42725u to=6.61u
meas tran vd_before avg vdo from=6.1u to=6.4u
meas tran vd_final avg vdo from=8.40225u to=8.42725u
meas tran vd_end find vdo at=6.56125u
let cm_error_mv = (cm_before - v(vcm)[0])*1000
let cm_ring_mv = 1000*max(abs(cm_high - cm_before), abs(cm_low - cm_before))
let step_v = vd_final - vd_before
let band = 0.001*abs(step_v)
let err = abs(vdo - vd_final)
let late = time*(err gt band)*(time ge 6.42725u)*(time le 8.40225u)
let settle_time_ns = (vecmax(late) - 6.42725u)*1e9
let end_error_pct = 100*(vd_end - vd_final)/step_v
echo "cm_error_mv = $&cm_error_mv"
echo "cm_ring_mv = $&cm_ring_mv"
echo "step_v = $&step_v"
if abs(cm_error_mv) < 50 and cm_ring_mv < 100
  echo "settle_ns = $&settle_time_ns"
  echo "end_error_pct = $&end_error_pct"
else
  echo "clocked output common mode out of its band, settling not reported"
end
.endc
.end
