* ac bench whose differential source has no AC amplitude
xdut vdd vss inp inn outp outn vcm ibias phi1 phi2 opamp1
vdiff vd 0 dc 0
.control
ac dec 40 1 10g
.endc
.end
