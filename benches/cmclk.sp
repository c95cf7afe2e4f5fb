* opamp1 cmclk bench: clocked output common mode at a large differential output
* The CMFB runs from its own clocks with no servo, so the common mode settles to the
* switched-capacitor steady state. Ideal bench sources force the differential output to vdiff.

xdut vdd vss inp inn outp outn vcm ibias phi1 phi2 opamp1

* supplies, reference and loads
vsup vdd 0 {vdd}
vgnd vss 0 0
vvcm vcm 0 {vdd/2}
iref ibias 0 0.5u
cloadp outp 0 1p
cloadn outn 0 1p

* non-overlapping clocks, 3.2 MHz
vphi1 phi1 0 pulse(0 {vdd} 10n 1n 1n 134.25n 312.5n)
vphi2 phi2 0 pulse(0 {vdd} 166.25n 1n 1n 134.25n 312.5n)

* differential output forced to vdiff, input common mode at 0.30 V
.param vdiff=0.7
einp inp 0 value={0.30 + 0.5*(vdiff - (v(outp)-v(outn)))}
einn inn 0 value={0.30 - 0.5*(vdiff - (v(outp)-v(outn)))}

* first guess of the outputs at vcm plus and minus vdiff/2, where the bench sources force them
* Without it, direct iteration, gmin and source stepping all failed at ss, 1.08 V, 27 C, bcs.
* A nodeset only starts the iteration, so the start found is still an equilibrium.
.nodeset v(outp)={vdd/2 + vdiff/2} v(outn)={vdd/2 - vdiff/2}

.control
* Keep ngspice's transient operating point off, so that a start that direct iteration, gmin and
* source stepping cannot reach voids the run. Allow 5000 iterations for the start, because at ss,
* 1.2 V, 27 C, bcs dynamic gmin stepping completes only with more than 500.
optran 1 1 1 0 10u 0
option itl1=5000
tran 1n 12.5u
let cm = (v(outp)+v(outn))/2
let vdo = v(outp)-v(outn)
meas tran cm_avg avg cm from=11.875u to=12.5u
meas tran vd_avg avg vdo from=11.875u to=12.5u
let cm_error_mv = (cm_avg - v(vcm)[0])*1000
let vdiff_v = vd_avg
echo "cm_error_mv = $&cm_error_mv"
echo "vdiff_v = $&vdiff_v"
.endc
.end
