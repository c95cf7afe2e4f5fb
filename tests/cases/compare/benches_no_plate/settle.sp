* settle bench without the plate source vsp
xdut vdd vss inp inn outp outn vcm ibias phi1 phi2 opamp1
csp inp sp 1p
csn inn sn 1p
cip inp outn 8p
cin inn outp 8p
vsn sn 0 pwl(0 1.2 1n 0)
.control
tran 0.2n 6.75u
.endc
.end
