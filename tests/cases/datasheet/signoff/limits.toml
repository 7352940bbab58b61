[[corner]]
name = "tt"
process = "tt"
vdd = 0.70
temp = 25
params = { rfac = 1.0, cfac = 1.0, wfac = 1.0 }

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 0.665
temp = 125
params = { rfac = 1.15, cfac = 1.15, wfac = 1.0 }

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 0.665
temp = -40
params = { rfac = 0.85, cfac = 1.15, wfac = 1.0 }

[[spec]]
name = "eye_height"
figure = "lane.eye_height_mv"
min = 50
unit = "mV"
corners = ["ss_hot", "ss_cold"]
about = "far-end eye height"

[[spec]]
name = "energy"
figure = "lane.energy_pj_per_bit"
max = 0.9
unit = "pJ/bit"
corners = ["tt"]
about = "energy per bit"

[[spec]]
name = "timing_margin"
figure = "model.timing_margin_ui"
min = 0.2
unit = "UI"
stretch = true
about = "model timing margin at 1e-12"

[[spec]]
name = "eye_height_wire2x"
figure = "lane.eye_height_mv"
min = 50
unit = "mV"
stretch = true
corners = ["ss_hot"]
at = { wfac = 2.0 }
about = "far-end eye height with every wire load doubled"
