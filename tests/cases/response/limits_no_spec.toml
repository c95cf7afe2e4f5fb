# Corners without any rows

kind = "analog"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27
