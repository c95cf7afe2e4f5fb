* CMFB control without its gate device
.subckt opamp1 vdd vss vf pcm vb
XMcmd pcm pcm vdd vdd sg13_lv_pmos w=1u l=2u ng=1 m=1
XMcmr vb vb vss vss sg13_lv_nmos w=1u l=2u ng=1 m=1
.ends opamp1
