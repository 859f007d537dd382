# device figures in fF, round numbers for the hand calculation of both budgets
pass_off = 0.25
pass_on = 0.30
precharge_pull_up = 0.50
precharge_equaliser = 0.25
mux_nmos_on_bl = 0.55
mux_pmos_on_bl = 1.00
mux_nmos_on_dl = 0.60
mux_pmos_on_dl = 1.05
mux_nmos_off_dl = 0.50
mux_pmos_off_dl = 0.75
write_enable = 1.00
sense_input = 6.00
cell_low_v = 0.10
write_middle_v = 0.0
sense_tail_v = 1.05
