# the corners of the crossings table's tests
[[corner]]
name = "slow"
process = "ss"
vdd = 1.62
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "fast"
process = "ff"
vdd = 1.62
temp = 85
res = "low"
cap = "low"
