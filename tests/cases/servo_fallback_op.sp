* Test deck: the first cut's op bench with its servo inductor and the servo gain raised to 2000
* It is not a bench of the project. At the nominal ss_cold_low corner ngspice's gmin and source
* stepping fail on it and its transient operating point stops before the 1 MH inductor's current has
* settled, so the point it reports holds a voltage across the inductor, which is a short at DC. Run
* under the ac bench's name, it must fail the servo-drop row (doc/opamp1.rst, the operating point).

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

* common-mode servo on the CMFB node, its gain ten times the bench's
eservo srv 0 value={0.5 + 0.5*tanh(2000*(0.5*(v(outp)+v(outn)) - v(vcm)))}
lservo srv xdut.vf 1e6

.control
op
let supply_ua = -i(vsup)*1e6
let out_cm_v = 0.5*(v(outp)+v(outn))
let out_cm_error_mv = (out_cm_v - v(vcm))*1e3
let servo_drop_mv = (v(srv)-v(xdut.vf))*1e3
echo "supply_ua = $&supply_ua"
echo "out_cm_error_mv = $&out_cm_error_mv"
echo "servo_drop_mv = $&servo_drop_mv"
.endc
.end
