kind = "models"
kit = "ihp-sg13g2"

[models]
no_liberty = "a reason, with a comma and a \"quote\""

[[spec]]
name = "droop"
figure = "droop.droop_mv_per_us"
max = 2
stretch = false
at = {temp = 105, vdd = [1.08, 1.32]}
corners = ["tt", "slow_hot", "fast_cold"]
