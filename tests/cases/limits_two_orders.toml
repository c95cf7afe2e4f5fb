# Limits file whose corners share transistors in both orders
[[corner]]
name = "hot_wcs"
process = "ss"
temp = 85
res = "wcs"
cap = "wcs"

[[corner]]
name = "cold"
process = "ff"
temp = -40

[[corner]]
name = "hot_bcs"
process = "ss"
temp = 85.0
res = "bcs"
cap = "bcs"
