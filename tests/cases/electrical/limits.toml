[[spec]]
name = "count"
figure = "divide.n32"
min = 31.9
max = 32.1
unit = "cycles"

[[spec]]
name = "settle"
figure = "divide.mc_settle"
max = 4.0
unit = "input periods"

[[spec]]
name = "current"
figure = "divide.idd_ma"
max = 7.0
unit = "mA"
corners = ["tt"]
reason = "typical only"

[[spec]]
name = "noise"
figure = "noise.pn_floor_dbc"
max = -145
stretch = true

[[spec]]
name = "slack"
figure = "flow.setup_slack_ns"
min = 0
unit = "ns"
corners = ["tt"]
reason = "one command"

[[spec]]
name = "window"
figure = "alone.rin_ohm"
min = 80
max = 125
unit = "ohm"

[[spec]]
name = "count33"
figure = "divide.n33"
min = 32.9
max = 33.1
unit = "cycles"
