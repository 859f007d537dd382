# hand-written sizes of every slice device, for the hand-model tests (um, ps, fF)
[bitcell]
pull_down_w = 0.60
pull_down_l = 0.13
pass_gate_w = 0.30
pass_gate_l = 0.13
pull_up_w = 0.15
pull_up_l = 0.13

[precharge]
pull_up_w = 0.60
pull_up_l = 0.13
equaliser_w = 0.30
equaliser_l = 0.13

[column_mux]
nmos_w = 0.60
nmos_l = 0.13
pmos_w = 0.90
pmos_l = 0.13
inverter_nmos_w = 0.30
inverter_nmos_l = 0.13
inverter_pmos_w = 0.60
inverter_pmos_l = 0.13

[write_driver]
data_w = 1.20
data_l = 0.13
enable_w = 1.20
enable_l = 0.13
inverter_nmos_w = 0.30
inverter_nmos_l = 0.13
inverter_pmos_w = 0.60
inverter_pmos_l = 0.13

[sense_amp]
input_w = 4.80
input_l = 0.13
tail_w = 2.00
tail_l = 0.13
reset_w = 0.30
reset_l = 0.13
intermediate_w = 1.00
intermediate_l = 0.26
latch_nmos_w = 2.00
latch_nmos_l = 0.26
latch_pmos_w = 1.00
latch_pmos_l = 0.26
latch_tail_w = 2.00
latch_tail_l = 0.13
enable_nmos_w = 0.60
enable_nmos_l = 0.13
enable_pmos_w = 1.20
enable_pmos_l = 0.13
buffer_nmos_w = 1.00
buffer_nmos_l = 0.13
buffer_pmos_w = 1.00
buffer_pmos_l = 0.13
nand_nmos_w = 0.30
nand_nmos_l = 0.13
nand_pmos_w = 0.60
nand_pmos_l = 0.13
inverter_nmos_w = 0.60
inverter_nmos_l = 0.13
inverter_pmos_w = 1.20
inverter_pmos_l = 0.13

[timing]
t_sae_ps = 150
cycle_ps = 2000

[load]
dataline_ff = 9.8
