# opamp1 study intent: the first cut, sized from the budgets and single-device runs

# Reference, mirror unit and current split
current ibias  0.5u
current unit   0.25u
current tail   3.25u
current tailcm 1.0u
current src    1.25u
current sink   3.5u
current iq     4.23u
split 0.685
input_cm 0.30

# The gm/ID values below are the first cut's sizes read back at the tool's
# operating points, so that the sized netlist keeps the first cut's signed-off figures.

# Mirrors, drawn in unit fingers
group pmirror -gmid 15.058 -l 4u
group nmirror -gmid 18.207 -l 4u
group cmd     -gmid 15.366 -l 2u

# Cascode gate biases
group bcn1 -gmid 27.039 -l 0.5u
group bcn2 -gmid 29.181 -l 1u
group bcp1 -gmid 28.13 -l 0.5u
group bcp2 -gmid 29.2185 -l 1u

# Class-AB stacks, two of them sized by the translinear loops
group stkn1 -gmid 25.44 -l 2u
group stkn2 -l 10u
group stkp1 -l 2u
group stkp2 -gmid 19.085 -l 1u

# Signal path
group input    -gmid 22.155 -l 1u -fingers 2 -m 2
group ncascode -gmid 26.274 -l 0.5u
group pcascode -gmid 20.218 -l 0.5u
group abn      -gmid 19.07 -l 2u
group abp      -gmid 16.584 -l 1u
group outn     -gmid 14.53 -l 1u
group outp     -gmid 19.68 -l 0.25u
group cm       -gmid 21.748 -l 2u

# Clock inverters and CMFB switches
group inverter_n -w 0.3u -l 0.13u
group inverter_p -w 0.6u -l 0.13u
group switch_n   -w 0.5u -l 0.13u
group switch_p   -w 0.5u -l 0.13u

# Compensation and CMFB capacitors
capacitor cc   735f
capacitor cfix 99.7f
capacitor csw  49.65f
resistor  rz   89.94k -w 0.5u
