# A supply row at 1.08 V, a supply the tool solves only at the corners that have it

kind = "analog"

[[spec]]
name = "supply_current"
cell = "opamp1"
figure = "op.supply_ua"
max = 20
unit = "uA"
at = { vdd = 1.08 }
about = "quiescent supply current at 1.08 V"
