include = "signoff/dawlet.toml"
name = "dawlet_crossings"

[[corner]]
name = "slow_cold_best"
process = "ss"
vdd = 1.08
temp = -40
res = "bcs"
cap = "bcs"
hbt = "bcs"
params = {tm2_rsh = 0.0075, tm1_rsh = 0.015}

[[corner]]
name = "fast_hot_low"
process = "ff"
vdd = 1.08
temp = 85
res = "bcs"
cap = "bcs"
hbt = "bcs"
params = {tm2_rsh = 0.0075, tm1_rsh = 0.015}
