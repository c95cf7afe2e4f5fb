* settle bench whose integrating capacitor cin runs from its input to ground
xdut vdd vss inp inn outp outn vcm ibias phi1 phi2 opamp1
csp inp sp 1p
csn inn sn 1p
cip inp outn 8p
cin inn 0 8p
.control
tran 0.2n 6.75u
.endc
.end
