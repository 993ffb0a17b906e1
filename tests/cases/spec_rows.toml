# rows for the characteristics table tests, with their limits apart
include = "tests/cases/spec_limits.toml"

[[spec]]
name   = "margin"
figure = "loop.pm_deg"
min    = 55
unit   = "deg"

[[spec]]
name   = "window"
figure = "main.rest_mv"
min    = -100
max    = 100
unit   = "mV"

[[spec]]
name   = "agreement"
figure = "model.noise_err_db"
max    = 1.5
unit   = "dB"

[[spec]]
name   = "unbuilt"
figure = "flow.route_violations"
max    = 0

[[cell]]
name   = "cancel_array"
layout = "build/gds/cancel_array.gds"
