# Optimiser run default

`samsize optimise --trials 20 --seed 20261225 --name default --random --start build/model/start.toml --sizes design/sizes.toml --workers 8` ran 20 trials with seed 20261225 in batches of 10 on 8 cores. The search took 12.4 min for both samplers, and the whole command 12.4 min (this run). Each trial was simulated on the schematic at tt, ss_hot, ff_cold, sf_cold, fs_hot, with the read SNM also at fs_hot and 1.08 V, and reduced to its worst corner. The slice benches ran with a 4.97 ps step limit.

20 trials completed and 0 failed; 0 met every target, 15 did not complete a read or a write and 0 were refused by a layout generator.

The first failure of each broken trial: the amplifier did not decide in its delay bench in 12, the amplifier did not hold, decide or flip in its offset search in 3.

## Chosen candidate

No trial met every target, so none is adopted. Trial 1 has the least total violation and is limited by sense_delay.

| figure | tt | ss_hot | ff_cold | sf_cold | fs_hot | fs_hot_1v08 | worst | target |
|---|---|---|---|---|---|---|---|---|
| access_ps | 469.0 | 554.0 | 412.2 | 457.6 | 492.7 |  | 554.0 (ss_hot) | objective |
| bl_diff_mv | 210.0 | 83.0 | 387.2 | 235.1 | 182.7 |  | 83.0 (ss_hot) | at least 65 |
| write_ps | 178.3 | 217.4 | 153.5 | 213.0 | 167.7 |  | 217.4 (ss_hot) | at most 320 |
| sense_delay_ps | 389.6 | 501.7 | 313.6 | 362.8 | 441.5 |  | 501.7 (ss_hot) | at most 200 |
| offset_estimate_mv | 6.2 | 6.4 | 6.2 | 5.8 | 7.9 |  | 7.9 (fs_hot) | at most 8.5 |
| read_snm_signed_mv | 224.8 | 215.4 | 227.0 | 263.4 | 164.4 | 152.2 | 152.2 (fs_hot_1v08) | at least 135 |

Constraint violations (relative to each target; at most 0 is met): works +0.000, offset -0.068, read_snm -0.127, bl_diff -0.276, sense_delay +1.508, write -0.321, area -0.185; slice area 814.7 um2 against a budget of 1000 um2.

| size | start | trial |
|---|---|---|
| bitcell.pull_down_w | 0.6 | 0.6 |
| bitcell.pull_down_l | 0.13 | 0.13 |
| bitcell.pass_gate_w | 0.3 | 0.3 |
| bitcell.pass_gate_l | 0.13 | 0.13 |
| bitcell.pull_up_w | 0.15 | 0.15 |
| bitcell.pull_up_l | 0.13 | 0.13 |
| precharge.pull_up_w | 0.68 | 0.68 |
| precharge.equaliser_w | 0.34 | 0.34 |
| column_mux.nmos_w | 0.3 | 0.3 |
| column_mux.pmos_w | 0.72 | 0.72 |
| column_mux.inverter_nmos_w | 0.3 | 0.3 |
| column_mux.inverter_pmos_w | 0.6 | 0.6 |
| write_driver.data_w | 0.92 | 0.92 |
| write_driver.enable_w | 0.92 | 0.92 |
| write_driver.inverter_nmos_w | 0.3 | 0.3 |
| write_driver.inverter_pmos_w | 0.6 | 0.6 |
| sense_amp.input_w | 1.56 | 4 |
| sense_amp.input_l | 0.5 | 0.26 |
| sense_amp.tail_w | 0.52 | 0.45 |
| sense_amp.tail_l | 0.13 | 0.13 |
| sense_amp.reset_w | 0.3 | 0.3 |
| sense_amp.intermediate_w | 2.08 | 2.5 |
| sense_amp.intermediate_l | 0.5 | 0.26 |
| sense_amp.latch_nmos_w | 2.08 | 2 |
| sense_amp.latch_nmos_l | 0.5 | 0.26 |
| sense_amp.latch_pmos_w | 0.69 | 4 |
| sense_amp.latch_pmos_l | 0.5 | 0.26 |
| sense_amp.latch_tail_w | 0.69 | 6 |
| sense_amp.enable_nmos_w | 0.6 | 0.6 |
| sense_amp.enable_pmos_w | 1.2 | 1.2 |
| sense_amp.buffer_nmos_w | 1 | 1 |
| sense_amp.buffer_pmos_w | 1 | 1 |
| sense_amp.nand_nmos_w | 1.2 | 1.2 |
| sense_amp.nand_pmos_w | 1.2 | 1.2 |
| sense_amp.inverter_nmos_w | 0.69 | 1 |
| sense_amp.inverter_pmos_w | 1.38 | 2 |
| timing.t_sae_ps | 90 | 180 |

## Offset confirmation

No feasible trial, so no confirmation Monte Carlo was run.

## Samplers

Both samplers ran 20 trials from seed 20261225.

- TPE: no feasible trial
- random: no feasible trial
- no ratio, because a sampler found no feasible trial
- TPE: least total violation 1.508 in trial 1, access 554.0 ps
- random: least total violation 1.508 in trial 1, access 554.0 ps

![access against area](optimise-default.png)
