* netlist reader case: every size exactly at a kit limit

.subckt limits a b
XMlmin a b a a sg13_lv_nmos w=1u l=0.13u
XMlmax a b a a sg13_lv_pmos w=1u l=29u
XMwmin a b a a sg13_lv_nmos w=0.15u l=1u
XMwfinger a b a a sg13_lv_pmos w=0.3u l=1u ng=2
XMwmax a b a a sg13_lv_nmos w=29u l=1u
XMwmaxfinger a b a a sg13_lv_nmos w=58u l=1u ng=2
XCmin a b cap_cmim w=2u l=2u
XCmax a b cap_cmim w=30u l=30u
XRmin a b a rppd w=0.5u l=0.5u
.ends limits
