# test case of scripts/results_table.py: a configuration that includes its locked part
include = "signoff/small.limits.toml"
name = "small"

[[bench]]
name = "tune"
command = "true"

[[bench]]
name = "flow"
command = "true"
no_corners = "runs once"

[[spec]]
name = "ramp_phase"
figure = "model.ramp_peak_phase_ui"
max = 0.1
unit = "UI"

[[spec]]
name = "flow_period"
figure = "flow.ring_period_ns"
max = 10.0
unit = "ns"
corners = ["tt"]

[[spec]]
name = "jitter"
figure = "jitter.rms_ps"
max = 5
unit = "ps"

[[goal]]
figure = "period_margin_ns"
value = "32 / spec.range_high - spec.flow_period"
min = 0
