# a small limits file for the crossings table's tests, in the form of signoff/husdiv.limits.toml
kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[spec]]
name = "band_div32"
figure = "divide.n32"
min = 31.9
max = 32.1
at = { fin = [2.0e9, 2.6e9], ain = 0.4 }

[[spec]]
name = "mc_settle"
figure = "divide.mc_settle"
max = 4.0
at = { fin = 2.6e9, ain = 0.4 }

[[spec]]
name = "supply_current"
figure = "divide.idd_ma"
max = 7.0
at = { fin = 2.6e9, ain = 0.4 }
corners = ["tt"]
reason = "typical alone"

[[spec]]
name = "mismatch_div32"
figure = "divide.n32"
min = 31.9
max = 32.1
at = { fin = 2.6e9, ain = 0.4 }
samples = 10
corners = ["slow"]
reason = "slow corner"

[[spec]]
name = "ripple_shift"
figure = "ripple.shift_ps"
max = 80
at = { fin = 2.6e9, ain = 0.4 }

[[spec]]
name = "ripple_floor"
figure = "ripple.floor_ps"
min = 10
at = { fin = 2.6e9, ain = 0.4 }

[[spec]]
name = "stretch_n32"
figure = "divide.n32"
min = 31.9
max = 32.1
at = { fin = 2.8e9, ain = 0.4 }
stretch = true
