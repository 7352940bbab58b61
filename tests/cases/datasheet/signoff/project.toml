include = "signoff/limits.toml"

[[spec]]
name = "lane_cm_drift"
figure = "lane.cm_drift_mv"
max = 2
unit = "mV"
about = "pad common-mode drift"

[[spec]]
name = "logic_failures"
figure = "logic.failures"
max = 0
unit = "tests"
corners = ["tt"]
about = "failed tests of the logic bench"
