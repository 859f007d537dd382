# the design's sizes with every bitcell device at the greatest size of the search (um, ps)
[bitcell]
pull_down_w = 0.80
pull_down_l = 0.20
pass_gate_w = 0.50
pass_gate_l = 0.20
pull_up_w = 0.30
pull_up_l = 0.20

[precharge]
pull_up_w = 0.68
pull_up_l = 0.13
equaliser_w = 0.34
equaliser_l = 0.13

[column_mux]
nmos_w = 0.30
nmos_l = 0.13
pmos_w = 0.72
pmos_l = 0.13
inverter_nmos_w = 0.30
inverter_nmos_l = 0.13
inverter_pmos_w = 0.60
inverter_pmos_l = 0.13

[write_driver]
data_w = 0.92
data_l = 0.13
enable_w = 0.92
enable_l = 0.13
inverter_nmos_w = 0.30
inverter_nmos_l = 0.13
inverter_pmos_w = 0.60
inverter_pmos_l = 0.13

[sense_amp]
input_w = 4.00
input_l = 0.26
tail_w = 0.45
tail_l = 0.13
reset_w = 0.30
reset_l = 0.13
intermediate_w = 2.50
intermediate_l = 0.26
latch_nmos_w = 2.00
latch_nmos_l = 0.26
latch_pmos_w = 4.00
latch_pmos_l = 0.26
latch_tail_w = 6.00
latch_tail_l = 0.13
enable_nmos_w = 0.60
enable_nmos_l = 0.13
enable_pmos_w = 1.20
enable_pmos_l = 0.13
buffer_nmos_w = 1.00
buffer_nmos_l = 0.13
buffer_pmos_w = 1.00
buffer_pmos_l = 0.13
nand_nmos_w = 1.20
nand_nmos_l = 0.13
nand_pmos_w = 1.20
nand_pmos_l = 0.13
inverter_nmos_w = 1.00
inverter_nmos_l = 0.13
inverter_pmos_w = 2.00
inverter_pmos_l = 0.13

[timing]
t_sae_ps = 180
cycle_ps = 3000

[load]
dataline_ff = 14.6
