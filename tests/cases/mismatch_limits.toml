# a test case: the rows of the limits file that the mismatch record reads
[[spec]]
name = "replica_match"
figure = "match.residual_pct"
max = 0.5
unit = "%"
corners = ["tt", "slow", "fast"]

[[spec]]
name = "duty_low"
figure = "spine.duty_min_pct"
min = 47
unit = "%"

[[spec]]
name = "duty_high"
figure = "spine.duty_max_pct"
max = 53
unit = "%"

[[spec]]
name = "tap_skew"
figure = "spine.skew_ps"
max = 5
unit = "ps"
stretch = true

[[spec]]
name = "slow_only"
figure = "spine.other"
max = 1
corners = ["slow"]
