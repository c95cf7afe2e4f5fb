* CMFB control beside a net that is already called vfg
.subckt opamp1 vdd vss vf pcm vb
XMcm pcm vf vss vss sg13_lv_nmos w=1u l=2u ng=1 m=1
XCg vfg vss cap_cmim w=5e-6 l=5e-6 m=1
.ends opamp1
