# Crossing report test: configuration
include = "limits.toml"
name = "crossings_case"

[[bench]]
name = "ac"
deck = "ac.sp"

[[bench]]
name = "op"
deck = "op.sp"

[[bench]]
name = "offset"
deck = "offset.sp"

[[corner]]
name = "ss_cold_low"
process = "ss"
vdd = 1.08
temp = -40

[[corner]]
name = "ff_hot_low"
process = "ff"
vdd = 1.08
temp = 85

[[corner]]
name = "ss_passives_bcs"
process = "ss"
vdd = 1.08
temp = 85

[[corner]]
name = "ff_passives_wcs"
process = "ff"
vdd = 1.32
temp = -40

[[spec]]
name = "crossings_offset"
cell = "opamp1"
figure = "offset.offset_mv"
min = -6
max = 6
unit = "mV"
samples = 50
statistic = "3sigma"
corners = ["ss_cold_low", "ff_hot_low", "ss_passives_bcs", "ff_passives_wcs"]
reason = "the typical corner is sampled by the row offset"
about = "offset"

[[spec]]
name = "crossings_settle_tt"
cell = "opamp1"
figure = "ac.settle_ns"
max = 156
unit = "ns"
corners = ["tt"]
reason = "one row for each corner"
about = "settling"

[[spec]]
name = "crossings_settle_ss_cold_low"
cell = "opamp1"
figure = "ac.settle_ns"
max = 156
unit = "ns"
corners = ["ss_cold_low"]
reason = "one row for each corner"
about = "settling"
