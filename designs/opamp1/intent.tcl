# opamp1 design intent

# Reference, mirror unit and current split
# The CMFB sets the tail to twice the sinks' excess over the sources. The fixed
# tail of 13 units leaves XMtailcm the share that keeps vf - vb near zero with
# the sinks saturated.
current ibias  0.5u
current unit   0.25u
current tail   3.25u
current tailcm 1.0u
current src    1.25u
current sink   3.5u
current iq     3.4u
split 0.685
input_cm 0.30

# Mirrors, drawn in unit fingers
# XMrefn and its feed XMpn are drawn long, at four times the unit's area, because
# their error moves both sinks and sets most of the spread of the static common mode.
group pmirror -gmid 15.058 -l 4u -long {XMpn 2}
group nmirror -gmid 18.207 -l 4u -long {XMrefn 2}
group cmd     -gmid 15.366 -l 2u

# Cascode gate biases
# The Vgs of XMbcn2 sets node F, the sinks' VDS, which shares the room under
# Y = Vgs(XMoutn) with the NMOS cascode. At a gm/ID of 24 F sits near 0.17 V at
# fast and hot, where Y is near 0.29 V at every supply, and near 0.36 V at slow,
# cold, 1.08 V, where Y is near 0.42 V (ngspice operating points of the schematic).
group bcn1 -gmid 20 -l 0.5u
group bcn2 -gmid 24 -l 4u -fingers 2
group bcp1 -gmid 28.13 -l 0.5u
group bcp2 -gmid 29.2185 -l 2u -fingers 2

# Class-AB stacks, two of them sized by the translinear loops
# The NMOS stack is drawn at L = 4 um, because at the 0.25 uA stack current a
# shorter stack would be narrower than the kit allows.
group stkn1 -gmid 12 -l 4u
group stkn2 -l 4u
group stkp1 -l 2u
group stkp2 -gmid 19.085 -l 0.5u

# Signal path
# Moutp runs at a gm/ID of 14, so that its pull-up after the kick of the
# integrator's step matches the pull-down of Moutn and the outputs recover alike.
group input    -gmid 22.155 -l 1u -fingers 2 -m 2
group ncascode -gmid 26.274 -l 0.5u
group pcascode -gmid 20.218 -l 0.5u
group abn      -gmid 19.07 -l 1u
group abp      -gmid 19 -l 0.5u
group outn     -gmid 15 -l 0.5u
group outp     -gmid 14 -l 0.25u
group cm       -gmid 21 -l 4u

# Clock inverters and CMFB switches
group inverter_n -w 0.3u -l 0.13u
group inverter_p -w 0.6u -l 0.13u
group switch_n   -w 0.5u -l 0.13u
group switch_p   -w 0.5u -l 0.13u

# Compensation: Cc for 22.6 MHz at ss_hot, the zero at 0.8 times the output pole at tt
capacitor cc -gbw 22.6e6 -corner ss_hot
resistor  rz -zero 0.8 -w 0.5u

# CMFB capacitors, and the divider from vf to vss that halves the common-mode loop gain
capacitor cfix 99.7f
capacitor csw  49.65f
capacitor cvf  300f
