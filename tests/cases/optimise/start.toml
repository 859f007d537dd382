# written by samsize model from design/sizes.toml at the commit that added it; a fixed start point for the optimiser tests
# column_mux.nmos_w: rule 0.262 um, held at its least bound 0.3 um
source = "samsize model"

[bitcell]
pull_down_w = 0.6
pull_down_l = 0.13
pass_gate_w = 0.3
pass_gate_l = 0.13
pull_up_w = 0.15
pull_up_l = 0.13

[precharge]
pull_up_w = 0.68
pull_up_l = 0.13
equaliser_w = 0.34
equaliser_l = 0.13

[column_mux]
nmos_w = 0.3
nmos_l = 0.13
pmos_w = 0.72
pmos_l = 0.13
inverter_nmos_w = 0.3
inverter_nmos_l = 0.13
inverter_pmos_w = 0.6
inverter_pmos_l = 0.13

[write_driver]
data_w = 0.92
data_l = 0.13
enable_w = 0.92
enable_l = 0.13
inverter_nmos_w = 0.3
inverter_nmos_l = 0.13
inverter_pmos_w = 0.6
inverter_pmos_l = 0.13

[sense_amp]
input_w = 1.56
input_l = 0.5
tail_w = 0.52
tail_l = 0.13
reset_w = 0.3
reset_l = 0.13
intermediate_w = 2.08
intermediate_l = 0.5
latch_nmos_w = 2.08
latch_nmos_l = 0.5
latch_pmos_w = 0.69
latch_pmos_l = 0.5
latch_tail_w = 0.69
latch_tail_l = 0.13
enable_nmos_w = 0.6
enable_nmos_l = 0.13
enable_pmos_w = 1.2
enable_pmos_l = 0.13
buffer_nmos_w = 1
buffer_nmos_l = 0.13
buffer_pmos_w = 1
buffer_pmos_l = 0.13
nand_nmos_w = 1.2
nand_nmos_l = 0.13
nand_pmos_w = 1.2
nand_pmos_l = 0.13
inverter_nmos_w = 0.69
inverter_nmos_l = 0.13
inverter_pmos_w = 1.38
inverter_pmos_l = 0.13

[timing]
t_sae_ps = 90
cycle_ps = 1000

[load]
dataline_ff = 11.7
bitline_ff = 10.6

[bounds.bitcell]
pull_down_w = [0.3, 0.8]
pull_down_l = [0.13, 0.2]
pass_gate_w = [0.15, 0.5]
pass_gate_l = [0.13, 0.2]
pull_up_w = [0.15, 0.3]
pull_up_l = [0.13, 0.2]

[bounds.precharge]
pull_up_w = [0.3, 4]
pull_up_l = [0.13, 0.13]
equaliser_w = [0.15, 2]
equaliser_l = [0.13, 0.13]

[bounds.column_mux]
nmos_w = [0.3, 4]
nmos_l = [0.13, 0.13]
pmos_w = [0.3, 4]
pmos_l = [0.13, 0.13]
inverter_nmos_w = [0.15, 1]
inverter_nmos_l = [0.13, 0.13]
inverter_pmos_w = [0.15, 2]
inverter_pmos_l = [0.13, 0.13]

[bounds.write_driver]
data_w = [0.3, 8]
data_l = [0.13, 0.13]
enable_w = [0.3, 8]
enable_l = [0.13, 0.13]
inverter_nmos_w = [0.15, 1]
inverter_nmos_l = [0.13, 0.13]
inverter_pmos_w = [0.15, 2]
inverter_pmos_l = [0.13, 0.13]

[bounds.sense_amp]
input_w = [1, 12]
input_l = [0.13, 0.5]
tail_w = [0.3, 8]
tail_l = [0.13, 0.5]
reset_w = [0.15, 2]
reset_l = [0.13, 0.13]
intermediate_w = [0.3, 4]
intermediate_l = [0.13, 0.5]
latch_nmos_w = [0.3, 8]
latch_nmos_l = [0.13, 0.5]
latch_pmos_w = [0.3, 8]
latch_pmos_l = [0.13, 0.5]
latch_tail_w = [0.3, 8]
latch_tail_l = [0.13, 0.13]
enable_nmos_w = [0.15, 2]
enable_nmos_l = [0.13, 0.13]
enable_pmos_w = [0.15, 4]
enable_pmos_l = [0.13, 0.13]
buffer_nmos_w = [0.15, 2]
buffer_nmos_l = [0.13, 0.13]
buffer_pmos_w = [0.15, 4]
buffer_pmos_l = [0.13, 0.13]
nand_nmos_w = [0.15, 2]
nand_nmos_l = [0.13, 0.13]
nand_pmos_w = [0.15, 2]
nand_pmos_l = [0.13, 0.13]
inverter_nmos_w = [0.15, 2]
inverter_nmos_l = [0.13, 0.13]
inverter_pmos_w = [0.15, 4]
inverter_pmos_l = [0.13, 0.13]

[bounds.timing]
t_sae_ps = [50, 600]
cycle_ps = [500, 5000]
