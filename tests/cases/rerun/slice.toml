include = "tests/cases/rerun/slice.limits.toml"
name = "rerun_case"

[[bench]]
name = "snm"
deck = "build/benches/snm.sp"
post = "python3 -m samsize.measure snm"

[[bench]]
name = "sa_offset"
deck = "build/benches/sa_offset.sp"
post = "python3 -m samsize.measure offset"

[[bench]]
name = "sa_delay"
deck = "build/benches/sa_delay.sp"

[[spec]]
name = "read_snm_low_supply"
figure = "snm.read_snm_mv"
min = 120
unit = "mV"
samples = 3
statistic = "3sigma"
corners = ["fs_hot"]
at = {vdd = 1.08}
