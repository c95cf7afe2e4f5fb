* opamp1 op bench: quiescent supply current with the differential DC loop closed
* The servo holds the output common mode at vcm through a large inductor on xdut.vf, because the
* switched-capacitor CMFB has no DC path with the clocks held (phi2 high).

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
efb fb 0 outp outn 1
rfb fb fbl 1g
cfb fbl 0 1
einp inp 0 value={0.30 - 0.5*v(fbl)}
einn inn 0 value={0.30 + 0.5*v(fbl)}

* common-mode servo on the CMFB node
eservo srv 0 value={0.5 + 0.5*tanh(200*(0.5*(v(outp)+v(outn)) - v(vcm)))}
lservo srv xdut.vf 1e6

.control
op
let supply_ua = -i(vsup)*1e6
let out_cm_v = 0.5*(v(outp)+v(outn))
let out_cm_error_mv = (out_cm_v - v(vcm))*1e3
let out_diff_mv = (v(outp)-v(outn))*1e3
echo "supply_ua = $&supply_ua"
echo "out_cm_v = $&out_cm_v"
echo "out_cm_error_mv = $&out_cm_error_mv"
echo "out_diff_mv = $&out_diff_mv"
.endc
.end
