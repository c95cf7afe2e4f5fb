* opamp1 offset bench: input-referred offset with a high-gain differential DC loop
* The offset is the differential input that nulls the differential output. The switched-capacitor
* CMFB has no DC path with the clocks held (phi2 high), so a servo drives xdut.vf from the output
* common mode. The bench runs no AC analysis, so the servo and the differential loop act directly,
* with no inductor or capacitor that would let a point that is not an equilibrium look settled.
* ngspice's transient operating point is switched off (optran with a step of 0), so a point that
* direct iteration, gmin and source stepping cannot reach voids the run (R24 of the design review).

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

* differential DC loop of gain 1000, limited to 100 mV so that it cannot run away, input common mode at 0.30 V
einp inp 0 value={0.30 - 0.05*tanh(10000*(v(outp)-v(outn)))}
einn inn 0 value={0.30 + 0.05*tanh(10000*(v(outp)-v(outn)))}

* common-mode servo on the CMFB node
eservo xdut.vf 0 value={0.5 + 0.5*tanh(200*(0.5*(v(outp)+v(outn)) - v(vcm)))}

.control
optran 1 1 1 0 10u 0
op
let offset_mv = (v(inp)-v(inn))*1e3
let out_diff_mv = (v(outp)-v(outn))*1e3
echo "offset_mv = $&offset_mv"
echo "out_diff_mv = $&out_diff_mv"
.endc
.end
