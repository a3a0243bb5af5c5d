kind = "models"
kit = "ihp-sg13g2"

[models]
no_liberty = "a reason, with a comma and a \"quote\""

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "slow_hot"   # trailing comment
process = 'ss'
vdd = 1.08
temp = 105
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[corner]]
name = "tt"
process = "ff"
vdd = 1.32
temp = -40
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[spec]]
name = "droop"
figure = "droop.droop_mv_per_us"
max = 2
stretch = false
at = {temp = 105, vdd = [1.08, 1.32]}
corners = ["tt", "slow_hot", "fast_cold"]
