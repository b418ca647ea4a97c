# Derlo crossings

# slow and cold with low R and C, fast and hot at low supply with high R and C; make crossings
# runs each block's bench here, outside CI
include = "signoff/derlo.toml"
[[corner]]
name = "ss_cold_lowrc"
process = "ss"
vdd = 3.0
temp = -40
res = "bcs"
cap = "bcs"
hbt = "wcs"
params = {vddc = 1.08}
[[corner]]
name = "ff_hot_highrc"
process = "ff"
vdd = 3.0
temp = 125
res = "wcs"
cap = "wcs"
hbt = "bcs"
params = {vddc = 1.08}
