kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.2
temp = 125

[[corner]]
name = "fs_hot"
process = "fs"
vdd = 1.2
temp = 125

[[spec]]
name = "sa_offset_sigma"
figure = "sa_offset.offset_mv"
max = 10
unit = "mV"
samples = 3
statistic = "sigma"

[[spec]]
name = "sense_delay"
figure = "sa_delay.sense_delay_ps"
max = 250
unit = "ps"

[[spec]]
name = "read_snm"
figure = "snm.read_snm_mv"
min = 120
unit = "mV"
samples = 3
statistic = "3sigma"

[[spec]]
name = "kickback"
figure = "sa_delay.kickback_mv"
stretch = true
unit = "mV"

[[goal]]
figure = "delay_over_limit"
value = "spec.sense_delay / 250"
max = 1
