include = "tests/cases/crossings/scoped_rows.toml"

[[corner]]
name = "fast_hot_low_rail"
process = "ff"
vdd = 1.5
temp = 70

[[spec]]
name = "device_voltage_rectifier"
figure = "efficiency.device_v_max"
max = 3.0
