# CI time

`.ci/run` installs the package, builds every netlist and layout, runs the originality check and the guard-ring check, and then runs `make test` beside `signoff run signoff/slice.toml`, each into its own log under build/ci. Signoff's groups run one after the other: drc, lvs and pex take seconds, spec runs every row at five corners on the extracted cells (and on the slice's schematic while it has no layout), and faults runs each planted fault's row again. A fault's row is one `signoff run ... -j 1` of its own, so the half-width fault's 200 offset samples run one after the other whatever the core count, and they set the faults group's time.

Each run below is a clean clone of main with an empty home folder, `HOME=$(mktemp -d) /usr/bin/time -v .ci/run`, with `taskset -c 0,1` for the runs on 2 cores. CPU time is user plus system time of every process the run waited for.

## Runs

| commit | cores | wall (min) | CPU (min) | pytest (s) | signoff run (s) | spec (s) | faults (s) | result |
|---|---|---|---|---|---|---|---|---|
| 989d1d7 | 8, shared | 52.8 | 92.8 | | | | 1933 | |
| 989d1d7 | 2 | 58.6 | | | | | | |
| 5f3fd8e | 2 | 75.0 | 120.8 | 1029 | 4480 | 2238 | 2241 | green |
| 45e89b2 | 2 | 53.7 | 84.0 | 677 | 3210 | 1448 | 1761 | green |
| 0e21a7e | 8 | 47.5 | 108.6 | 521 | 2830 | 468 | 2362 | green |

The 989d1d7 figures are those of the review of the plan (design review F3 and F8). The run on 5f3fd8e had cores 0 and 1 to itself, but the other six cores ran three studies' ngspice at the same time (load average 4.5 to 6.5), which shared the memory and caches with it. It missed both targets of the repair, 40 minutes on 2 cores and 75 CPU minutes, and the 60 minutes that CI is allowed. The run on 45e89b2 carries the changes below and had the same neighbours on the other cores, with a load average of about 4. It ends within the 60 minutes but still misses both targets, by 13.7 minutes and 9.0 CPU minutes. The run on 0e21a7e had all 8 cores and nothing else on the machine. It carries the merged amplifier, read-cycle and swing-against-offset work (123 more tests) and the offset bench with its reset restored. Its spec group took 468 s, but the half-width fault ran its 200 samples one at a time, from 00:30 to 01:09, 39.2 min, where on 2 cores signoff had run two of them at once, so the run ended only 6 minutes sooner than on 2 cores. Its CPU time is 24.6 minutes over the 2-core run's. About 6 of them are the restored reset (12 % of the offset runs), and the rest was not traced.

## Where the time goes

On 5f3fd8e and 45e89b2 the ngspice runs of each bench took these times, summed over the bench's runs (from each run folder's `run.log.cmd` to its `run.log`). On 2 cores beside pytest a run waited for its core part of the time, so the sums are wall times, above the runs' CPU time.

| group | bench | runs | run time on 5f3fd8e (s) | run time on 45e89b2 (s) |
|---|---|---|---|---|
| spec | sa_offset, extracted | 205 | 2822 | 1887 |
| spec | pattern, schematic | 5 | 512 | 346 |
| spec | read, schematic | 5 | 274 | 217 |
| spec | write, schematic | 5 | 197 | 148 |
| spec | snm, extracted | 245 | 120 | 99 |
| spec | sa_delay, extracted | 5 | 42 | 35 |
| spec | leakage, schematic | 5 | 4 | 3 |
| spec | write_trip, extracted | 5 | 1 | 1 |
| faults | sa_pair_half_width: sa_offset, extracted | 200 | 3062 | 2433 |
| faults | sae_150ps_early: read, schematic | 5 | 447 | 396 |
| faults | bitcell_beta_one: snm, extracted | 200 | 210 | 168 |

The offset samples take 75 % of the ngspice time in both runs. Each sample also ran its post step, `python3 -m samsize.measure offset`, which loaded scipy for a root finder that only the butterfly's cross-check uses: 1.2 s of CPU a sample, and 6.8 s of wall time on the shared cores, for 850 post steps of the offset and SNM samples in a run.

On 5f3fd8e the half-width fault ran its samples from 21:38 to 22:15, 37.2 min, and on 45e89b2 from 23:11 to 23:40, 29.2 min; each time the faults group ended with it. Its cell has thresholds of 25 to 80 mV, so the held-low search widened its 51.2 mV start window in 120 of its 200 samples, and a sample cost 19.25 (ff_cold) to 26.70 (ss_hot) trials on average, against 18.00 to 18.52 for the signed-off cell in the spec group.

## What was changed and tried

| change | effect | kept |
|---|---|---|
| offset search with windows and widening (design review F3) | 18.00 to 18.53 trials a sample against 23 | yes |
| trial of 3.3 ns instead of 3.5 ns | 6 % of a trial | yes |
| post step without scipy at load | 1.2 s to 0.45 s of CPU a sample | yes |
| trial levels altered on the data lines' sources, no circuit reset | 10.6 s to 9.3 s of CPU for the nominal sample at ss_hot, thresholds unchanged at five corners; but each trial's operating point then starts from the last trial's end, and in signoff's sample 10 at ss_hot every other trial's fell back to ngspice's transient operating point, which signoff notes as a node that may float | no, reverted after the run on 45e89b2 |
| print step 30 ps instead of 20 ps | 13 % less CPU; thresholds move by 0.1 mV at ss_hot and fs_hot | no |
| print step 50 ps and 100 ps | 21 % and 23 % less CPU; thresholds move by 0.3 and 0.4 mV at ss_hot | no |
| SAE low for about 750 ps between the preset and the trial | thresholds move by up to 10 mV towards the held value (runs/sense_amp.md) | no |

The print step sets ngspice's largest internal step. At 10 ps and 5 ps the nominal thresholds at ss_hot are those at 20 ps (43.75 and 35.85 mV), so 20 ps is the largest step that leaves the search's result alone. The step and reset figures come from `signoff sim signoff/slice.toml sa_offset --corner ss_hot --samples 0` (and fs_hot) on a copy of commit f66a490 with the bench's print step or its trial levels changed, one run on one core while other runs shared the machine. The run on 45e89b2 carries the post step's change and the altered trial levels, which were reverted after it, so its offset runs read about 12 % under today's bench.

## Budget in CPU minutes

The budget splits the 84.0 CPU minutes of the run on 45e89b2. pytest took 7.6 CPU minutes alone (`/usr/bin/time -v python3 -m pytest -q tests` on cores 5 and 6 of the shared machine, on commit b3a63c5), and the install, build and originality check about half a minute. Signoff's remaining 75.9 CPU minutes are shared among the benches in proportion to their run times above, which on 2 cores include time spent waiting for a core (they add up to 95.6 minutes).

| group | bench | CPU (min) |
|---|---|---|
| spec | sa_offset, 205 extracted runs | 24.9 |
| spec | pattern, read and write, schematic | 9.5 |
| spec | snm, sa_delay, leakage and write_trip | 1.9 |
| faults | sa_pair_half_width, 200 extracted offset samples | 32.2 |
| faults | sae_150ps_early, read at five corners, schematic | 5.2 |
| faults | bitcell_beta_one, 200 extracted SNM samples | 2.2 |
| tests | pytest | 7.6 |
| build | install, netlists, layouts, originality | 0.5 |
| | total | 84.0 |

The offset bench carries 57.1 of the 84.0 minutes, and the half-width fault's 200 samples run one after the other, so they also set the faults group's wall time on any number of cores. That fault's cell has a systematic offset of about 40 mV and a sigma of 8.0 to 8.9 mV, so many of its samples widen the start window of the held-low search and cost 19.25 to 26.70 trials on average. A start window of 102.4 mV either side would cost every sample 19 trials, the signed-off cell included, which would save about 15 % of the fault's run and add 4 % to the spec group's; it was not taken, because the drawn StrongARM of the next issue has no systematic offset and its half-width cell lies inside today's window.

## The extracted slice

Today the slice's pattern, read, write and leakage benches and the early-SAE fault's read run on the schematic, 1110 s of run time on 45e89b2, or 14.7 CPU minutes on the reading above. Once the slice is drawn they run on its extracted netlist. The only transient slowdown measured on an extracted cell of this project is the amplifier's: `PYTHONPATH=. python3 runs/bench_cpu.py sa_delay sa_delay:schematic` gave 42.0 s against 14.7 s at five corners, a factor of 2.86. The bitcell's SNM bench, a DC sweep, gave 253 s against 257 s (0.98) and does not stand for a transient. At 2.86 the slice's share grows to 42.0 CPU minutes, 27.3 more than today, and the run to about 111 CPU minutes, which on 2 cores cannot end within 56 minutes. The factor that replaces 2.86 is the extracted column cell's (eight bitcells, precharge and mux leg) on the precharge-recovery bench of the periphery layout, the first transient bench on an extracted piece of the array.

The offset bench's trial is 3.3 ns because the signed-off double-tail latch decides in up to 1 ns at ss_hot after extraction. The StrongARM chosen for the next issue takes 184.8 ps plain and 244.2 ps with the first drawn cell's wiring at ss_hot on its schematic (runs/sense_amp.md), so its trial can be about half as long once its extracted delay is known, and its half-width cell costs 18 trials a sample. On today's figures that would take about 28 of the offset bench's 57.1 CPU minutes and about 15 of the fault's 29.2 minutes of wall time. Both projections wait for the drawn cell's extracted delay and are not measured.

## Targets

| target | figure | run | status |
|---|---|---|---|
| 2-core run within 40 minutes | 53.7 min, with the trial change since reverted | 45e89b2 | missed |
| total under 75 CPU minutes | 84.0 CPU min, with the trial change since reverted | 45e89b2 | missed |
| within the 60 minutes of CI on 2 cores | 53.7 min | 45e89b2 | met |
| within the 60 minutes of CI on all cores | 47.5 min | 0e21a7e | met |
| offset trials per sample of the signed-off cell at most 19 at every corner | 18.00 to 18.52 | 45e89b2 | met |
