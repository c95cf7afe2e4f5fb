# A settling row whose limit is written as text with its unit

kind = "analog"

[[spec]]
name = "settling"
cell = "opamp1"
figure = "settle.settle_ns"
max = "156 ns"
unit = "ns"
about = "settling to 0.1 % in the first-integrator configuration"
