# test configuration for doc/rows_table.py (not a sign-off configuration)
[[bench]]
name = "noise"
deck = "benches/noise.sp"
cell = "column"

[[spec]]
name = "read_noise"
figure = "noise.read_noise_mv"
max = 0.8
unit = "mV"
about = "read noise"

[[spec]]
name = "offset_sigma"
figure = "dark.offset_lsb"
max = 1.0
unit = "LSB"
about = "offset sigma"
