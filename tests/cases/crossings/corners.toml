include = "signoff/quarel.limits.toml"

[[corner]]
name = "slow_cold_high_rail"
process = "ss"
vdd = 3.0
temp = 0

[[corner]]
name = "fast_hot_low_rail"
process = "ff"
vdd = 1.5
temp = 70
