# Limits file that gives a corner twice
[[corner]]
name = "tt"
process = "tt"
temp = 27

[[corner]]
name = "tt"
process = "ss"
temp = 85
