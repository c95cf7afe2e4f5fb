# Limits file whose corner table is cut off
[[corner]
name = "tt"
