* opamp1 loopgain bench: loop gain of the first integrator in its integrating phase, broken at the op-amp inputs
* The integrator network and loads of the settle bench: CS1 = 1 pF from each input to ground (the
* sampling plate held), CI1 = 8 pF from each input to the opposite output and 1 pF on each output. The
* settle bench's DC loop and common-mode current source set the operating point, phi2 is high as at
* the settle bench's operating point, and the servo of the ac bench holds the CMFB node through a
* 1e13 H inductor, a short at DC and open in the sweep. The op-amp's inputs sit on gatep and gaten,
* and vinjp and vinjn inject half of a differential 1 V between each input of the network and its
* gate, so the loop gain is -(v(inp)-v(inn))/(v(gatep)-v(gaten)).

xdut vdd vss gatep gaten outp outn vcm ibias phi1 phi2 opamp1

* supplies, reference, clocks and loads
vsup vdd 0 {vdd}
vgnd vss 0 0
vvcm vcm 0 {vdd/2}
iref ibias 0 0.5u
vphi1 phi1 0 0
vphi2 phi2 0 {vdd}
cloadp outp 0 1p
cloadn outn 0 1p

* integrator capacitors, the sampling plates on ground
csp inp 0 1p
csn inn 0 1p
cip inp outn 8p
cin inn outp 8p

* differential injection between the network (inp, inn) and the op-amp's inputs (gatep, gaten)
vinjp gatep inp dc 0 ac 0.5
vinjn gaten inn dc 0 ac 0.5 180

* DC operating point of the settle bench, input common mode at 0.30 V
efb fb 0 outp outn 1
rfb fb fbl 1g
cfb fbl 0 1
ebp bp 0 value={0.30 - 0.5*v(fbl)}
ebn bn 0 value={0.30 + 0.5*v(fbl)}
rbp bp inp 1g
rbn bn inn 1g
gcmp 0 inp value={1m*(0.30 - 0.5*(v(inp)+v(inn)))}
gcmn 0 inn value={1m*(0.30 - 0.5*(v(inp)+v(inn)))}

* common-mode servo on the CMFB node
eservo srv 0 value={0.5 + 0.5*tanh(200*(0.5*(v(outp)+v(outn)) - v(vcm)))}
lservo srv xdut.vf 1e13

.option reltol=1e-4

.control
ac dec 40 1 10g
let tloop = -(v(inp)-v(inn))/(v(gatep)-v(gaten))
let gain = db(tloop)
let phase = 180/pi*cph(tloop)
meas ac ugf when gain=0
meas ac phase_ugf find phase when gain=0
let loop_gbw_mhz = ugf/1e6
let loop_pm_deg = 180 + phase_ugf
echo "loop_gbw_mhz = $&loop_gbw_mhz"
echo "loop_pm_deg = $&loop_pm_deg"
.endc
.end
