# CI time

`.ci/run` installs the package, builds every netlist and layout, runs the originality check and the guard-ring check, and then runs `make test` beside `signoff run signoff/slice.toml`, each into its own log under build/ci. Signoff's groups run one after the other: drc, lvs and pex take seconds, spec runs every row at five corners on the extracted cells (and on the slice's schematic while it has no layout), and faults runs each planted fault's row again. A fault's row is one `signoff run ... -j 1` of its own, so the half-width fault's 200 offset samples run one after the other whatever the core count, and they set the faults group's time.

Each run below is a clean clone of main with an empty home folder, `HOME=$(mktemp -d) /usr/bin/time -v .ci/run`, with `taskset -c 0,1` for the runs on 2 cores. CPU time is user plus system time of every process the run waited for.

## Runs

| commit | cores | wall (min) | CPU (min) | pytest (s) | signoff run (s) | spec (s) | faults (s) | result |
|---|---|---|---|---|---|---|---|---|
| 989d1d7 | 8, shared | 52.8 | 92.8 | | | | 1933 | |
| 989d1d7 | 2 | 58.6 | | | | | | |
| 5f3fd8e | 2 | 75.0 | 120.8 | 1029 | 4480 | 2238 | 2241 | green |

The 989d1d7 figures are those of the review of the plan (design review F3 and F8). The run on 5f3fd8e had cores 0 and 1 to itself, but the other six cores ran three studies' ngspice at the same time (load average 4.5 to 6.5), which shared the memory and caches with it. It missed both targets of the repair, 40 minutes on 2 cores and 75 CPU minutes, and the 60 minutes that CI is allowed.

## Where the time goes

On 5f3fd8e the ngspice runs of each bench took these times, summed over the bench's runs (from each run folder's `run.log.cmd` to its `run.log`). On 2 cores beside pytest a run waited for its core part of the time, so the sums are wall times, above the runs' CPU time.

| group | bench | runs | run time (s) |
|---|---|---|---|
| spec | sa_offset, extracted | 205 | 2822 |
| spec | pattern, schematic | 5 | 512 |
| spec | read, schematic | 5 | 274 |
| spec | write, schematic | 5 | 197 |
| spec | snm, extracted | 245 | 120 |
| spec | sa_delay, extracted | 5 | 42 |
| spec | leakage, schematic | 5 | 4 |
| spec | write_trip, extracted | 5 | 1 |
| faults | sa_pair_half_width: sa_offset, extracted | 200 | 3062 |
| faults | sae_150ps_early: read, schematic | 5 | 447 |
| faults | bitcell_beta_one: snm, extracted | 200 | 210 |

The offset samples take 76 % of the ngspice time. Each sample also ran its post step, `python3 -m samsize.measure offset`, which loaded scipy for a root finder that only the butterfly's cross-check uses: 1.2 s of CPU a sample, and 6.8 s of wall time on the shared cores, for 850 post steps of the offset and SNM samples in a run.

The half-width fault ran its samples from 21:38 to 22:15, 37.2 min, and the faults group ended with it. Its cell has thresholds of 25 to 80 mV, so the held-low search widened its 51.2 mV start window in 120 of its 200 samples, and a sample cost 19.25 (ff_cold) to 26.70 (ss_hot) trials on average, against 18.00 to 18.52 for the signed-off cell in the spec group.

## What was changed and tried

| change | effect | kept |
|---|---|---|
| offset search with windows and widening (design review F3) | 18.00 to 18.53 trials a sample against 23 | yes |
| trial of 3.3 ns instead of 3.5 ns | 6 % of a trial | yes |
| post step without scipy at load | 1.2 s to 0.45 s of CPU a sample | yes |
| trial levels altered on the data lines' sources, no circuit reset | 10.6 s to 9.3 s of CPU for the nominal sample at ss_hot, thresholds unchanged at five corners | yes |
| print step 30 ps instead of 20 ps | 13 % less CPU; thresholds move by 0.1 mV at ss_hot and fs_hot | no |
| print step 50 ps and 100 ps | 21 % and 23 % less CPU; thresholds move by 0.3 and 0.4 mV at ss_hot | no |
| SAE low for about 750 ps between the preset and the trial | thresholds move by up to 10 mV towards the held value (runs/sense_amp.md) | no |

The print step sets ngspice's largest internal step. At 10 ps and 5 ps the nominal thresholds at ss_hot are those at 20 ps (43.75 and 35.85 mV), so 20 ps is the largest step that leaves the search's result alone. The step and reset figures come from `signoff sim signoff/slice.toml sa_offset --corner ss_hot --samples 0` (and fs_hot) on a copy of commit f66a490 with the bench's print step or its trial levels changed, one run on one core while other runs shared the machine. The run on 580f13f below carries the two kept changes.
