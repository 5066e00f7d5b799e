# Rows for the wire-load table tests
[[spec]]
name = "skew"
figure = "skew.skew_ps"
max = 3
unit = "ps"

[[spec]]
name = "overlap"
figure = "ring.overlap_pct"
min = 3
unit = "%"

[[spec]]
name = "bandwidth"
figure = "model.bw_mhz"
min = 9
max = 11
unit = "MHz"

[[spec]]
name = "jitter"
figure = "noise.jitter_ps"
max = 4
unit = "ps"
corners = ["tt"]

[[spec]]
name = "hop_single"
figure = "model.hop_single_ns"
stretch = true
unit = "ns"

[[spec]]
name = "route_violations"
figure = "flow.route_violations"
max = 0
corners = ["tt"]
