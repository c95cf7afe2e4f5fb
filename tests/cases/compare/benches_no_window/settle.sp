* settle bench without the measurement of its common-mode peak
xdut vdd vss inp inn outp outn vcm ibias phi1 phi2 opamp1
vsp sp 0 pwl(0 0 1n 1.2)
vsn sn 0 pwl(0 1.2 1n 0)
.control
tran 0.2n 6.75u
let cm = (v(outp)+v(outn))/2
meas tran cm_before avg cm from=6.1u to=6.4u
meas tran cm_low min cm from=6.42725u to=6.61u
.endc
.end
