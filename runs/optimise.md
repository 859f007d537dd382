# Optimiser runs

The optimiser searches every device size of the slice and t_sae with Optuna's TPE sampler. Each trial is simulated on the schematic at the five corners, and the read SNM also at fs_hot and 1.08 V. It is reduced to its worst corner and judged against the targets of `design/optimise.toml`. The reports of the runs below are runs/optimise-default.md and runs/optimise-long.md. Every figure on this page comes from the commands given with it, run on the working tree of commit 9d25452 or the commits just before it, on a machine of 8 cores that other runs shared for part of the time.

## Result

No trial met every target, so no sizes were adopted and design/sizes.toml is unchanged. Every working amplifier the search found misses the sense-delay target of 200 ps, and also the specification's 250 ps.

| study | trials | broken | best working sense delay (worst corner) | least total violation |
|---|---|---|---|---|
| default, TPE | 20 | 15 | 501.7 ps (trial 1, the signed-off sizes) | trial 1 |
| default, random | 20 | 15 | 501.7 ps (trial 1, the signed-off sizes) | trial 1 |
| long, TPE | 60, of which 10 interrupted | 20 | 377.3 ps (trial 48) | trial 48 |

A trial is broken when a read, a write or a decision of the amplifier did not complete, or the amplifier did not hold, decide or flip in its offset search. These studies ran with the sense-delay bench's earlier check, which judged DOUT 900 ps after SAE rose, and a few of the trials counted as not deciding had DOUT part of the way at that instant at one corner or more (trials 0, 2, 3, 7, 8 and 16 of the default study, among others). They may have decided later, but at over 900 ps they miss the sense-delay target either way. The bench now judges DOUT just before the next SAE. Most broken trials had an amplifier that did not decide in its delay bench. The first batch of each study holds the two enqueued points (the hand model's start and the signed-off sizes) and eight points drawn at random, and 7 of its 10 trials were broken. In the third, fifth and sixth batches of the long study 2, 2 and 1 were broken (the fourth was interrupted), so TPE learns to avoid them.

Trial 48 of the long study is the fastest working amplifier found. Its latch NMOS pair is narrowed from 2.00 to 0.47 um, its buffer is widened (1.55 and 2.41 um against 1.00 um), and t_sae is 415 ps. Its offset estimate rises to 9.9 mV (target 8.5 mV) and its signed read SNM falls to 95.5 mV (target 135 mV), so it is not a better design than the signed-off one. The sense-delay row therefore stays open in signoff/pending.

## Commands

```
make model
samsize optimise --trials 20 --seed 20261225 --name default --random --start build/model/start.toml --sizes design/sizes.toml --workers 8
samsize optimise --trials 100 --seed 20261225 --name long --start build/model/start.toml --sizes design/sizes.toml --workers 8
samsize optimise --trials 60 --seed 20261225 --name long --resume --start build/model/start.toml --sizes design/sizes.toml --workers 8
```

The default study is what `make optimise` runs. Its two studies took 12.4 min of search on 8 cores, within the 30 minutes set for it. The long study was started for 100 trials and stopped during its fourth batch, to save time. It was then resumed with a count of 60. The ten trials of the interrupted batch are recorded as failed ("interrupted before it was told"), and the study went on from trial 40. Its report gives 14.4 min of search, the resumed part only. The first 30 trials took about 22 minutes before the stop, which the study does not record, because the search time was added to the study after that run began.

## Optimiser figures against the re-run

Trial 1 of each study is the signed-off design. `samsize rerun build/optimise/default/best.toml --name default --optimiser build/optimise/default/best.json --workers 6` re-ran it as the default study's best trial (runs/rerun-default.md), and its figures equal those of `samsize rerun design/sizes.toml --name design` (runs/rerun-design.md). The optimiser's figures are set beside that re-run, which ran the signed-off decks with their 2 ps step limit and 40 mismatch samples on seeds 7001 to 7040. The optimiser runs the slice benches with a 5 ps step limit and fits the read SNM's mismatch on seeds 8001 to 8040.

| figure | tt | ss_hot | ff_cold | sf_cold | fs_hot | fs_hot at 1.08 V |
|---|---|---|---|---|---|---|
| read access, optimiser (ps) | 469.0 | 554.0 | 412.2 | 457.6 | 492.7 | |
| read access, re-run (ps) | 468.8 | 553.9 | 412.0 | 457.5 | 492.5 | |
| differential at SAE, optimiser (mV) | 210.0 | 83.0 | 387.2 | 235.1 | 182.7 | |
| differential at SAE, re-run (mV) | 209.8 | 82.85 | 386.8 | 235.0 | 182.3 | |
| write time, optimiser (ps) | 178.3 | 217.4 | 153.5 | 213.0 | 167.7 | |
| write time, re-run (ps) | 178.3 | 217.4 | 153.4 | 213.1 | 167.7 | |
| sense delay, optimiser and re-run (ps) | 389.6 | 501.7 | 313.6 | 362.8 | 441.5 | |
| signed read SNM, optimiser (mV) | 224.8 | 215.4 | 227.0 | 263.4 | 164.4 | 152.2 |
| read SNM mean less 3 sigma, re-run (mV) | 217.1 | 207.4 | 219.4 | 256.4 | 155.4 | 143.0 |
| offset estimate, optimiser (mV) | 6.2 | 6.4 | 6.2 | 5.8 | 7.9 | |
| offset sigma, re-run, 40 samples (mV) | 8.02 | 8.50 | 7.95 | 7.19 | 10.75 | |

The coarser step moves access and write time by at most 0.2 ps and the differential by at most 0.4 mV. The signed read SNM of the optimiser is 7.0 to 9.2 mV above the re-run's. Both are 40-sample fits on different seeds, and the difference stays inside the 15 mV between the target and the limit.

The offset estimate lies under every 40-sample set, by about 27 % at fs_hot. The spread between sets of 40 is large there. `python3 runs/offset_seeds.py fs_hot` gives the signed-off amplifier on the schematic:

| seeds | sigma (mV) | mean (mV) |
|---|---|---|
| 1 to 40 | 8.28 | 0.76 |
| 101 to 140 | 8.74 | -0.16 |
| 7001 to 7040 | 10.75 | 0.30 |

Seeds 1 to 40 are signoff's, and the sa_offset_sigma row passes with them after extraction (7.94 mV at fs_hot). The re-run's seeds put the same amplifier over the 10 mV limit on the schematic, so the row has no margin at fs_hot, as design review finding O3 expects of an estimate near 8 mV. The confirmation Monte Carlo of 200 samples that guards adoption was never reached, because no trial was feasible.
