* settle bench without the sampling capacitor csp
xdut vdd vss inp inn outp outn vcm ibias phi1 phi2 opamp1
csn inn sn 1p
cip inp outn 8p
cin inn outp 8p
vsp sp 0 pwl(0 0 1n 1.2)
vsn sn 0 pwl(0 1.2 1n 0)
.control
tran 0.2n 6.75u
.endc
.end
