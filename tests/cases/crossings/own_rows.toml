# a configuration's own rows for the crossings table's tests, read beside limits.toml
[[spec]]
name = "own_tq"
figure = "divide.tq"
max = 1.0e-9
at = { fin = 2.0e9, ain = 0.4 }
