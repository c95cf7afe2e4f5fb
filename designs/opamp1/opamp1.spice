* opamp1: fully differential class-AB Miller op-amp with switched-capacitor CMFB
* first cut, sized from the budgets without the sizing tool; its hand calculation is in doc/opamp1.rst

.subckt opamp1 vdd vss inp inn outp outn vcm ibias phi1 phi2

* bias reference and PMOS mirrors
XMref ibias ibias vdd vdd sg13_lv_pmos w=4u l=4u ng=2 m=1
XMtail tail ibias vdd vdd sg13_lv_pmos w=26u l=4u ng=13 m=1
XMsrc1 g1 ibias vdd vdd sg13_lv_pmos w=10u l=4u ng=5 m=1
XMsrc2 g2 ibias vdd vdd sg13_lv_pmos w=10u l=4u ng=5 m=1
XMpn nref ibias vdd vdd sg13_lv_pmos w=2u l=4u ng=1 m=1
XMpstkn vabn ibias vdd vdd sg13_lv_pmos w=2u l=4u ng=1 m=1
XMpbcn vcn ibias vdd vdd sg13_lv_pmos w=2u l=4u ng=1 m=1
XMpcmr vb ibias vdd vdd sg13_lv_pmos w=2u l=4u ng=1 m=1

* NMOS reference branch and mirrors
XMrefn nref nref vss vss sg13_lv_nmos w=1u l=4u ng=1 m=1
XMsink1 f1 nref vss vss sg13_lv_nmos w=14u l=4u ng=14 m=1
XMsink2 f2 nref vss vss sg13_lv_nmos w=14u l=4u ng=14 m=1
XMnstkp vabp nref vss vss sg13_lv_nmos w=1u l=4u ng=1 m=1
XMnbcp vcp nref vss vss sg13_lv_nmos w=1u l=4u ng=1 m=1

* cascode gate biases
XMbcn1 vcn vcn nbcn vss sg13_lv_nmos w=1u l=0.5u ng=1 m=1
XMbcn2 nbcn nbcn vss vss sg13_lv_nmos w=4u l=1u ng=1 m=1
XMbcp1 vcp vcp nbcp vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=1
XMbcp2 nbcp nbcp vdd vdd sg13_lv_pmos w=12u l=1u ng=1 m=1

* class-AB diode stacks
XMstkn1 vabn vabn nstkn vss sg13_lv_nmos w=2u l=2u ng=1 m=1
XMstkn2 nstkn nstkn vss vss sg13_lv_nmos w=0.45u l=10u ng=1 m=1
XMstkp1 nstkp nstkp vdd vdd sg13_lv_pmos w=0.94u l=2u ng=1 m=1
XMstkp2 vabp vabp nstkp nstkp sg13_lv_pmos w=1u l=1u ng=1 m=1

* input pair and tail
XMtailcm tail pcm vdd vdd sg13_lv_pmos w=4u l=2u ng=4 m=1
XMin1 f1 inp tail tail sg13_lv_pmos w=8u l=1u ng=2 m=2
XMin2 f2 inn tail tail sg13_lv_pmos w=8u l=1u ng=2 m=2

* folded-cascode summing stage
XMcn1 y1 vcn f1 vss sg13_lv_nmos w=4u l=0.5u ng=1 m=1
XMcn2 y2 vcn f2 vss sg13_lv_nmos w=4u l=0.5u ng=1 m=1
XMcp1 x1 vcp g1 vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=1
XMcp2 x2 vcp g2 vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=1

* floating class-AB control
XMabn1 x1 vabn y1 vss sg13_lv_nmos w=2u l=2u ng=1 m=1
XMabn2 x2 vabn y2 vss sg13_lv_nmos w=2u l=2u ng=1 m=1
XMabp1 y1 vabp x1 x1 sg13_lv_pmos w=1u l=1u ng=1 m=1
XMabp2 y2 vabp x2 x2 sg13_lv_pmos w=1u l=1u ng=1 m=1

* push-pull output stage
XMoutp1 outp x1 vdd vdd sg13_lv_pmos w=6u l=0.25u ng=1 m=1
XMoutp2 outn x2 vdd vdd sg13_lv_pmos w=6u l=0.25u ng=1 m=1
XMoutn1 outp y1 vss vss sg13_lv_nmos w=2.2u l=1u ng=1 m=1
XMoutn2 outn y2 vss vss sg13_lv_nmos w=2.2u l=1u ng=1 m=1

* split Miller compensation with nulling resistors
XCcx1 cx1 outp cap_cmim w=15.6e-6 l=15.6e-6 m=1
XCcy1 cy1 outp cap_cmim w=15.6e-6 l=15.6e-6 m=1
XCcx2 cx2 outn cap_cmim w=15.6e-6 l=15.6e-6 m=1
XCcy2 cy2 outn cap_cmim w=15.6e-6 l=15.6e-6 m=1
XRzx1a cx1 rx1a vss rppd w=0.5e-6 l=44e-6 b=0 m=1
XRzx1b rx1a rx1b vss rppd w=0.5e-6 l=44e-6 b=0 m=1
XRzx1c rx1b rx1c vss rppd w=0.5e-6 l=44e-6 b=0 m=1
XRzx1d rx1c x1 vss rppd w=0.5e-6 l=44e-6 b=0 m=1
XRzy1a cy1 ry1a vss rppd w=0.5e-6 l=44e-6 b=0 m=1
XRzy1b ry1a ry1b vss rppd w=0.5e-6 l=44e-6 b=0 m=1
XRzy1c ry1b ry1c vss rppd w=0.5e-6 l=44e-6 b=0 m=1
XRzy1d ry1c y1 vss rppd w=0.5e-6 l=44e-6 b=0 m=1
XRzx2a cx2 rx2a vss rppd w=0.5e-6 l=44e-6 b=0 m=1
XRzx2b rx2a rx2b vss rppd w=0.5e-6 l=44e-6 b=0 m=1
XRzx2c rx2b rx2c vss rppd w=0.5e-6 l=44e-6 b=0 m=1
XRzx2d rx2c x2 vss rppd w=0.5e-6 l=44e-6 b=0 m=1
XRzy2a cy2 ry2a vss rppd w=0.5e-6 l=44e-6 b=0 m=1
XRzy2b ry2a ry2b vss rppd w=0.5e-6 l=44e-6 b=0 m=1
XRzy2c ry2b ry2c vss rppd w=0.5e-6 l=44e-6 b=0 m=1
XRzy2d ry2c y2 vss rppd w=0.5e-6 l=44e-6 b=0 m=1

* CMFB control, mirror and replica
XMcm pcm vf vss vss sg13_lv_nmos w=1u l=2u ng=1 m=1
XMcmd pcm pcm vdd vdd sg13_lv_pmos w=1u l=2u ng=1 m=1
XMcmr vb vb vss vss sg13_lv_nmos w=1u l=2u ng=1 m=1

* CMFB capacitors
XCfix1 vf outp cap_cmim w=8.1e-6 l=8.1e-6 m=1
XCfix2 vf outn cap_cmim w=8.1e-6 l=8.1e-6 m=1
XCsw1 swt1 swb1 cap_cmim w=5.7e-6 l=5.7e-6 m=1
XCsw2 swt2 swb2 cap_cmim w=5.7e-6 l=5.7e-6 m=1

* clock inverters
XMi1n phi1b phi1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMi1p phi1b phi1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMi2n phi2b phi2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMi2p phi2b phi2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1

* CMFB switches: transmission gates at the output and vcm plates, NMOS at the vb and vf plates
XMs1an swb1 phi1 vcm vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMs1ap swb1 phi1b vcm vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMs2an swb1 phi2 outp vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMs2ap swb1 phi2b outp vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMs1bn swt1 phi1 vb vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMs2bn swt1 phi2 vf vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMs3an swb2 phi1 vcm vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMs3ap swb2 phi1b vcm vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMs4an swb2 phi2 outn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMs4ap swb2 phi2b outn vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMs3bn swt2 phi1 vb vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMs4bn swt2 phi2 vf vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

.ends opamp1
