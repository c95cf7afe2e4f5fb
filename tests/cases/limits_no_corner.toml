# Limits file with no corner
kind = "analog"
kit = "ihp-sg13g2"
