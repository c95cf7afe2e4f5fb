* ac bench without the input source einp
xdut vdd vss inp inn outp outn vcm ibias phi1 phi2 opamp1
vdiff vd 0 dc 0 ac 1
* einp left out
einn inn 0 value={0.30 - 0.5*v(vd)}
eservo srv 0 value={0.5}
lservo srv xdut.vf 1e6
.control
ac dec 40 1 10g
.endc
.end
