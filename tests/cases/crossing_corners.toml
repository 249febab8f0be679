# two crossings
kind = "models"
kit = "ihp-sg13g2"
name = "crossings"

[models]
no_liberty = "no timing arcs"

[[corner]]
name = "ss_cold_low"
process = "ss"
vdd = 1.08
temp = -40
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[corner]]
name = "ff_hot_low"
process = "ff"
vdd = 1.08
temp = 85
res = "bcs"
cap = "bcs"
hbt = "bcs"
