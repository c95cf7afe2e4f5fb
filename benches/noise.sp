* opamp1 noise bench: input-referred noise integrated from 100 Hz to 10 kHz
* A differential DC loop with a pole far below 1 Hz sets the operating point and is open at every
* measured frequency, and the servo on xdut.vf holds the output common mode (phi2 high). The servo
* drives vf through an inductor, a short at DC, so that the common-mode loop is open in the
* measured band. A point that ngspice's transient operating point left before the inductor's current
* settled holds a voltage across it, so the bench prints that voltage as servo_drop_mv, which a row
* holds within 1 mV (R24 of the design review). The op analysis runs first to read it.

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
noise v(outp,outn) vdiff dec 50 100 10k
setplot noise2
let noise_uvrms = inoise_total*1e6
echo "noise_uvrms = $&noise_uvrms"
.endc
.end
