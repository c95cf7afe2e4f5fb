* settle bench without the integrating capacitor cin
xdut vdd vss inp inn outp outn vcm ibias phi1 phi2 opamp1
csp inp sp 1p
csn inn sn 1p
cip inp outn 8p
.control
tran 0.2n 6.75u
.endc
.end
