# CORNERS
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 1.62
temp = -30

[[corner]]
name = "fast"
process = "ff"
vdd = 1.98
temp = 85

# ROWS
[[spec]]
name = "trim"
figure = "trim.error_pct"
max = 3
unit = "%"
samples = 2
at = {temp = 27}

[[spec]]
name = "untrimmed_spread"
figure = "trim.untrimmed_pct"
unit = "%"
corners = ["tt", "slow"]
samples = 2
stretch = true

[[spec]]
name = "compliance"
figure = "compliance.change_pct"
max = 1
unit = "%"
corners = ["slow"]

[[spec]]
name = "flow_slack_slow"
figure = "flow.slack_slow_ns"
min = 0
unit = "ns"
corners = ["tt", "slow"]
