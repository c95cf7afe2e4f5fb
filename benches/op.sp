* opamp1 op bench: quiescent supply current with the differential DC loop closed
* The switched-capacitor CMFB has no DC path with the clocks held (phi2 high), so a servo drives
* xdut.vf from the output common mode. The bench runs no AC analysis, so the servo and the
* differential loop act directly, with no inductor or capacitor that would let a point that is not
* an equilibrium look settled. ngspice's transient operating point is switched off (optran with a
* step of 0): where direct iteration, gmin and source stepping all fail, the op analysis fails and
* the run is void instead of reporting a snapshot of a pseudo-transient (R24 of the design review).

xdut vdd vss inp inn outp outn vcm ibias phi1 phi2 opamp1

* supplies, reference and clocks
vsup vdd 0 {vdd}
vgnd vss 0 0
vvcm vcm 0 {vdd/2}
iref ibias 0 0.5u
vphi1 phi1 0 0
vphi2 phi2 0 {vdd}

* loads
cloadp outp 0 1p
cloadn outn 0 1p

* differential DC loop, input common mode at 0.30 V
einp inp 0 value={0.30 - 0.5*(v(outp)-v(outn))}
einn inn 0 value={0.30 + 0.5*(v(outp)-v(outn))}

* common-mode servo on the CMFB node
eservo xdut.vf 0 value={0.5 + 0.5*tanh(200*(0.5*(v(outp)+v(outn)) - v(vcm)))}

* first guess of the outputs at vcm, which the servo and the differential loop hold them at
* Without it, direct iteration, gmin and source stepping all failed at ss, -40 C, bcs, 1.2 V in one
* mismatch sample. A nodeset only starts the iteration, so the point found is still an equilibrium.
.nodeset v(outp)={vdd/2} v(outn)={vdd/2}

.control
optran 1 1 1 0 10u 0
op
let supply_ua = -i(vsup)*1e6
let out_cm_v = 0.5*(v(outp)+v(outn))
let out_cm_error_mv = (out_cm_v - v(vcm))*1e3
let out_diff_mv = (v(outp)-v(outn))*1e3
let servo_vf_v = v(xdut.vf)
echo "supply_ua = $&supply_ua"
echo "out_cm_v = $&out_cm_v"
echo "out_cm_error_mv = $&out_cm_error_mv"
echo "out_diff_mv = $&out_diff_mv"
echo "servo_vf_v = $&servo_vf_v"
.endc
.end
