# test case of scripts/results_table.py: the locked part of a small configuration
kind = "models"

[[spec]]
name = "range_high"
figure = "tune.fmax_ghz"
min = 3.2
unit = "GHz"

[[spec]]
name = "replica_match"
figure = "match.residual_pct"
max = 0.5
unit = "%"
samples = 3
corners = ["tt"]

[[spec]]
name = "ref_spur"
figure = "tune.spur_dbc"
max = -35
unit = "dBc"
stretch = true
