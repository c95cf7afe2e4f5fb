* CMFB control with its gate device twice
.subckt opamp1 vdd vss vf pcm vb
XMcm pcm vf vss vss sg13_lv_nmos w=1u l=2u ng=1 m=1
xmcm pcm vf vss vss sg13_lv_nmos w=1u l=2u ng=1 m=1
.ends opamp1
