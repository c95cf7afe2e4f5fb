# A sampled supply row judged on its mean, which the tool does not predict

kind = "analog"

[[spec]]
name = "supply_current_mismatch"
cell = "opamp1"
figure = "op.supply_ua"
max = 20
unit = "uA"
at = { vdd = 1.2 }
samples = 50
statistic = "mean"
about = "quiescent supply current at 1.2 V, mean of mismatch"
