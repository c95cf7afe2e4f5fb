# Crossing report test: specification part
kind = "analog"
kit = "ihp-sg13g2"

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

[[spec]]
name = "gain"
cell = "opamp1"
figure = "ac.gain_db"
min = 70
unit = "dB"
about = "open-loop gain"

[[spec]]
name = "supply"
cell = "opamp1"
figure = "op.supply_ua"
max = 20
unit = "uA"
at = { vdd = 1.2 }
about = "supply current"

[[spec]]
name = "offset"
cell = "opamp1"
figure = "offset.offset_mv"
min = -6
max = 6
unit = "mV"
samples = 50
statistic = "3sigma"
about = "offset"

[[spec]]
name = "noise"
cell = "opamp1"
figure = "ac.noise_uv"
max = 20
unit = "uV"
stretch = true
about = "noise"

[[spec]]
name = "sqnr"
figure = "loop.sqnr_db"
min = 105
unit = "dB"
stretch = true
about = "loop SQNR"

[[spec]]
name = "area"
cell = "opamp1"
figure = "opamp1.area_um2"
unit = "um2"
stretch = true
about = "area"

[[spec]]
name = "settle"
cell = "opamp1"
figure = "ac.settle_ns"
max = 156
unit = "ns"
about = "settling"
