# Re-run default

`samsize rerun build/optimise/default/best.toml --name default --optimiser build/optimise/default/best.json --workers 6` rendered the cells and benches of build/optimise/default/best.toml afresh into build/rerun/default and ran every binding row of the specification and the project's own rows on the schematic. Each bench ran in a fresh ngspice process at each corner of its row, and each mismatch row took 40 samples on seeds 7001 to 7040, the same at every corner. No netlist, figure or cache of the optimiser was read. The run took 253 s of wall time on 6 cores. The optimiser column holds trial 1 of study default (build/optimise/default/best.json).

The following rows fail:

- sa_offset_sigma is not met: 10.75 mV (fs_hot) against at most 10 mV.
- sense_delay is not met: 501.7 ps (ss_hot) against at most 250 ps.

| row | figure | corners | optimiser | re-run (worst, corner) | limit | met |
|---|---|---|---|---|---|---|
| sa_offset_sigma | sa_offset.offset_mv | tt, ss_hot, ff_cold, sf_cold, fs_hot | 7.919 (fs_hot) | 10.75 mV (fs_hot) | at most 10 mV | **no** |
| sense_delay | sa_delay.sense_delay_ps | tt, ss_hot, ff_cold, sf_cold, fs_hot | 501.7 (ss_hot) | 501.7 ps (ss_hot) | at most 250 ps | **no** |
| read_access | read.access_ps | tt, ss_hot, ff_cold, sf_cold, fs_hot | 554 (ss_hot) | 553.9 ps (ss_hot) | at most 1200 ps | yes |
| write_time | write.write_ps | tt, ss_hot, ff_cold, sf_cold, fs_hot | 217.4 (ss_hot) | 217.4 ps (ss_hot) | at most 400 ps | yes |
| read_snm | snm.read_snm_mv | tt, ss_hot, ff_cold, sf_cold, fs_hot | 164.4 (fs_hot) | 155.4 mV (fs_hot) | at least 120 mV | yes |
| bl_diff_at_sae | read.bl_diff_mv | tt, ss_hot, ff_cold, sf_cold, fs_hot | 82.96 (ss_hot) | 82.85 mV (ss_hot) | at least 50 mV | yes |
| pattern | pattern.words_correct | tt, ss_hot, ff_cold, sf_cold, fs_hot | not a constraint of the optimiser | 32 words (tt) | at least 32 words | yes |
| read_snm_low_supply | snm.read_snm_mv | fs_hot at 1.08 V | 152.2 (fs_hot) | 143 mV (fs_hot) | at least 120 mV | yes |
| sa_offset_half_width | sa_offset.offset_mv | fs_hot | not a constraint of the optimiser | 12.42 mV (fs_hot) | at most 10 mV | no (informational) |
| bl_diff_over_offset | spec.bl_diff_at_sae / spec.sa_offset_sigma | worst of each row | not a constraint of the optimiser | 7.706 | at least 5 | yes |

- sa_offset_half_width: the input pair is at half width, at the worst corner of sa_offset_sigma, and the row is informational (design review R9).
- bl_diff_over_offset: computed from the worst value of each row that it names.

## Per corner

A row with samples gives its statistic, then the mean of the samples and, unless the statistic is the sigma, their sigma.

| row | tt | ss_hot | ff_cold | sf_cold | fs_hot |
|---|---|---|---|---|---|
| sa_offset_sigma | 8.018 (mean 0.1367) | 8.501 (mean 0.3491) | 7.952 (mean 0.1221) | 7.189 (mean 0.1343) | 10.75 (mean 0.2979) |
| sense_delay | 389.6 | 501.7 | 313.6 | 362.8 | 441.5 |
| read_access | 468.8 | 553.9 | 412 | 457.5 | 492.5 |
| write_time | 178.3 | 217.4 | 153.4 | 213.1 | 167.7 |
| read_snm | 217.1 (mean 247.9, sigma 10.29) | 207.4 (mean 237.5, sigma 10.02) | 219.4 (mean 251, sigma 10.53) | 256.4 (mean 287.9, sigma 10.51) | 155.4 (mean 186.2, sigma 10.25) |
| bl_diff_at_sae | 209.8 | 82.85 | 386.8 | 235 | 182.3 |
| pattern | 32 | 32 | 32 | 32 | 32 |
| read_snm_low_supply |  |  |  |  | 143 (mean 173.8, sigma 10.28) |
| sa_offset_half_width |  |  |  |  | 12.42 (mean 0.2124) |
