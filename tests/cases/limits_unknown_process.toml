# Limits file with a process corner that no kit has
[[corner]]
name = "odd"
process = "xx"
temp = 27
