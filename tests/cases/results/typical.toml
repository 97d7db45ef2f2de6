include = "tests/cases/results/typical_limits.toml"

[[bench]]
name = "sp"
deck = "benches/sp.spice"

[[bench]]
name = "sp_lg"
deck = "benches/sp_lg.spice"

[[bench]]
name = "noise"
deck = "benches/noise.spice"

[[bench]]
name = "droop"
deck = "benches/droop.spice"

[[spec]]
name = "droop"
figure = "droop.vce_max_v"
max = 1.5
unit = "V"
