* netlist reader case: continuation lines, comments and letter case

.SUBCKT forms vdd vss in out PARAMS: scale=1
* the first device spans three lines
xMsplit out in
+ vss vss
+ SG13_LV_NMOS W=2u ; width of every finger together
* a comment between continuation lines
+ L = 0.5u ng=2 $ two fingers
XMplain out in vdd vdd sg13_lv_pmos w=4u l=0.5u m=3

XCdefault out vss cap_cmim
XRhead in out vss rppd w=1u l=10u b=2
.ends forms
