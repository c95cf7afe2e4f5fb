* opamp1 ac bench: open-loop differential gain, unity-gain frequency and phase margin
* A differential DC loop with a pole far below 1 Hz sets the operating point and is open at every
* measured frequency, and the servo on xdut.vf holds the output common mode. The servo
* drives vf through an inductor, a short at DC, so that the common-mode loop is open in the
* measured band. A point that ngspice's transient operating point left before the inductor's current
* settled holds a voltage across it, so the bench prints that voltage as servo_drop_mv, which a row
* holds within 1 mV (R24 of the design review). The op analysis runs first to read it.
* The clocks hold phi2 high, or phi1 high with phi1_high = 1, which takes Csw off the outputs as in
* the integrator's other phase.

xdut vdd vss inp inn outp outn vcm ibias phi1 phi2 opamp1

* supplies, reference and clocks
vsup vdd 0 {vdd}
vgnd vss 0 0
vvcm vcm 0 {vdd/2}
iref ibias 0 0.5u
vphi1 phi1 0 {vdd*phi1_high}
vphi2 phi2 0 {vdd*(1 - phi1_high)}
.param phi1_high=0

* loads
cloadp outp 0 1p
cloadn outn 0 1p

* differential stimulus and DC loop, input common mode at 0.30 V
vdiff vd 0 dc 0 ac 1
efb fb 0 outp outn 1
rfb fb fbl 1g
cfb fbl 0 1
einp inp 0 value={0.30 + 0.5*v(vd) - 0.5*v(fbl)}
einn inn 0 value={0.30 - 0.5*v(vd) + 0.5*v(fbl)}

* common-mode servo on the CMFB node
eservo srv 0 value={0.5 + 0.5*tanh(200*(0.5*(v(outp)+v(outn)) - v(vcm)))}
lservo srv xdut.vf 1e6

.control
op
let servo_drop_mv = (v(srv)-v(xdut.vf))*1e3
echo "servo_drop_mv = $&servo_drop_mv"
ac dec 40 1 10g
let gain = db(v(outp)-v(outn))
let phase = 180/pi*cph(v(outp)-v(outn))
meas ac gain_db find gain at=1
meas ac ugf when gain=0
meas ac phase_ugf find phase when gain=0
let gbw_mhz = ugf/1e6
let pm_deg = 180 + phase_ugf
echo "gain_db = $&gain_db"
echo "gbw_mhz = $&gbw_mhz"
echo "pm_deg = $&pm_deg"
.endc
.end
