# Optimiser run long

`samsize optimise --trials 60 --seed 20261225 --name long --resume --start build/model/start.toml --sizes design/sizes.toml --workers 8` ran 60 trials with seed 20261225 in batches of 10 on 8 cores. The search took 14.4 min, and the whole command 14.4 min (this run). Each trial was simulated on the schematic at tt, ss_hot, ff_cold, sf_cold, fs_hot, with the read SNM also at fs_hot and 1.08 V, and reduced to its worst corner. The slice benches ran with a 4.97 ps step limit.

50 trials completed and 10 failed; 0 met every target, 20 did not complete a read or a write and 0 were refused by a layout generator.
- trial 30 failed: interrupted before it was told
- trial 31 failed: interrupted before it was told
- trial 32 failed: interrupted before it was told
- trial 33 failed: interrupted before it was told
- trial 34 failed: interrupted before it was told
- trial 35 failed: interrupted before it was told
- trial 36 failed: interrupted before it was told
- trial 37 failed: interrupted before it was told
- trial 38 failed: interrupted before it was told
- trial 39 failed: interrupted before it was told

The first failure of each broken trial: the amplifier did not decide in its delay bench in 17, the amplifier did not hold, decide or flip in its offset search in 3.

## Chosen candidate

No trial met every target, so none is adopted. Trial 48 has the least total violation and is limited by sense_delay.

| figure | tt | ss_hot | ff_cold | sf_cold | fs_hot | fs_hot_1v08 | worst | target |
|---|---|---|---|---|---|---|---|---|
| access_ps | 609.0 | 664.6 | 569.3 | 605.7 | 619.6 |  | 664.6 (ss_hot) | objective |
| bl_diff_mv | 499.9 | 303.8 | 765.7 | 516.2 | 444.2 |  | 303.8 (ss_hot) | at least 65 |
| write_ps | 105.8 | 137.9 | 83.4 | 111.0 | 103.9 |  | 137.9 (ss_hot) | at most 320 |
| sense_delay_ps | 293.8 | 377.3 | 232.7 | 276.8 | 323.3 |  | 377.3 (ss_hot) | at most 200 |
| offset_estimate_mv | 7.0 | 7.7 | 7.1 | 5.8 | 9.9 |  | 9.9 (fs_hot) | at most 8.5 |
| read_snm_signed_mv | 164.4 | 155.9 | 163.2 | 207.2 | 103.0 | 95.5 | 95.5 (fs_hot_1v08) | at least 135 |

Constraint violations (relative to each target; at most 0 is met): works +0.000, offset +0.169, read_snm +0.293, bl_diff -3.674, sense_delay +0.887, write -0.569, area -0.157; slice area 842.6 um2 against a budget of 1000 um2.

| size | start | trial |
|---|---|---|
| bitcell.pull_down_w | 0.6 | 0.52 |
| bitcell.pull_down_l | 0.13 | 0.15 |
| bitcell.pass_gate_w | 0.3 | 0.42 |
| bitcell.pass_gate_l | 0.13 | 0.18 |
| bitcell.pull_up_w | 0.15 | 0.18 |
| bitcell.pull_up_l | 0.13 | 0.13 |
| precharge.pull_up_w | 0.68 | 2.38 |
| precharge.equaliser_w | 0.34 | 1.91 |
| column_mux.nmos_w | 0.3 | 1.99 |
| column_mux.pmos_w | 0.72 | 1.83 |
| column_mux.inverter_nmos_w | 0.3 | 0.85 |
| column_mux.inverter_pmos_w | 0.6 | 0.72 |
| write_driver.data_w | 0.92 | 3.65 |
| write_driver.enable_w | 0.92 | 4.15 |
| write_driver.inverter_nmos_w | 0.3 | 0.29 |
| write_driver.inverter_pmos_w | 0.6 | 1.27 |
| sense_amp.input_w | 1.56 | 5.56 |
| sense_amp.input_l | 0.5 | 0.39 |
| sense_amp.tail_w | 0.52 | 0.88 |
| sense_amp.tail_l | 0.13 | 0.16 |
| sense_amp.reset_w | 0.3 | 0.47 |
| sense_amp.intermediate_w | 2.08 | 2.28 |
| sense_amp.intermediate_l | 0.5 | 0.17 |
| sense_amp.latch_nmos_w | 2.08 | 0.47 |
| sense_amp.latch_nmos_l | 0.5 | 0.21 |
| sense_amp.latch_pmos_w | 0.69 | 5.25 |
| sense_amp.latch_pmos_l | 0.5 | 0.13 |
| sense_amp.latch_tail_w | 0.69 | 5.59 |
| sense_amp.enable_nmos_w | 0.6 | 0.67 |
| sense_amp.enable_pmos_w | 1.2 | 2.63 |
| sense_amp.buffer_nmos_w | 1 | 1.55 |
| sense_amp.buffer_pmos_w | 1 | 2.41 |
| sense_amp.nand_nmos_w | 1.2 | 1.58 |
| sense_amp.nand_pmos_w | 1.2 | 1.08 |
| sense_amp.inverter_nmos_w | 0.69 | 0.79 |
| sense_amp.inverter_pmos_w | 1.38 | 1.98 |
| timing.t_sae_ps | 90 | 415 |

## Offset confirmation

No feasible trial, so no confirmation Monte Carlo was run.

## Samplers

The random sampler was not run with this study.

![access against area](optimise-long.png)
