* CMFB control with its gate on vb
.subckt opamp1 vdd vss vf pcm vb
XMcm pcm vb vss vss sg13_lv_nmos w=1u l=2u ng=1 m=1
XMcmd pcm pcm vdd vdd sg13_lv_pmos w=1u l=2u ng=1 m=1
.ends opamp1
