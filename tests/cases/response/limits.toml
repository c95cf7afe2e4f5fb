# Limits of opamp1 for the response tests
# The corners and rows of the specification, each binding row judged at 1 pF per output.

kind = "analog"
kit = "ihp-sg13g2"

# Corners
# Supply 1.08 V to 1.32 V and -40 C to 85 C; passives move with the transistors here,
# and against them in the crossing runs outside CI.

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.08
temp = 85
res = "wcs"
cap = "wcs"

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.32
temp = -40
res = "bcs"
cap = "bcs"

# Binding rows

[[spec]]
name = "dc_gain"
cell = "opamp1"
figure = "ac.gain_db"
min = 70
unit = "dB"
about = "open-loop differential DC gain"

[[spec]]
name = "gbw"
cell = "opamp1"
figure = "ac.gbw_mhz"
min = 20
unit = "MHz"
about = "open-loop unity-gain frequency"

[[spec]]
name = "phase_margin"
cell = "opamp1"
figure = "ac.pm_deg"
min = 55
unit = "deg"
about = "open-loop phase margin"

[[spec]]
name = "supply_current"
cell = "opamp1"
figure = "op.supply_ua"
max = 20
unit = "uA"
at = { vdd = 1.2 }
about = "quiescent supply current at 1.2 V, reference current included"

[[spec]]
name = "supply_current_mismatch"
cell = "opamp1"
figure = "op.supply_ua"
max = 20
unit = "uA"
at = { vdd = 1.2 }
samples = 50
statistic = "3sigma"
about = "quiescent supply current at 1.2 V, mean plus three sigma of mismatch"

[[spec]]
name = "offset"
cell = "opamp1"
figure = "offset.offset_mv"
min = -6
max = 6
unit = "mV"
samples = 50
statistic = "3sigma"
about = "input-referred offset, mean plus and minus three sigma of mismatch"

[[spec]]
name = "settling"
cell = "opamp1"
figure = "settle.settle_ns"
max = 156
unit = "ns"
about = "settling to 0.1 % in the first-integrator configuration"

# Stretch rows

[[spec]]
name = "sqnr"
figure = "loop.sqnr_db"
min = 105
unit = "dB"
stretch = true
about = "behavioural loop SQNR at -3.7 dBFS, 100 Hz to 10 kHz"

[[spec]]
name = "input_noise"
cell = "opamp1"
figure = "noise.noise_uvrms"
max = 20
unit = "uV"
stretch = true
about = "input-referred noise integrated from 100 Hz to 10 kHz"

[[spec]]
name = "area"
cell = "opamp1"
figure = "opamp1.area_um2"
unit = "um2"
stretch = true
about = "layout bounding box"
