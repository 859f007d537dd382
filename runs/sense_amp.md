# Sense amplifier

The sense amplifier is a double-tail latch. Its input stage is an NMOS pair on DL and DLB with an NMOS tail gated by SAE and two PMOS resets on the stage's outputs DIN and DIP. The latch stage is a cross-coupled pair with its own PMOS tail, gated by the inverse of SAE made inside the cell. Two NMOS intermediate devices, gated by DIN and DIP, hold the latch outputs at VSS until the input stage has fallen far enough to release them. Two buffer inverters turn the latch outputs into the active-low set and clear of a set-reset latch of two NAND2 gates, and DOUT is driven from the latch through an inverter, so DOUT holds its value while SAE is low. DOUT is high when DL is above DLB.

The input pair is drawn as a common-centroid quad (ABBA, each side two halves) between two dummy gates, inside a closed ring of substrate ties. The ring is checked by the project's own rule, `make guard-ring`.

## Sizes

| device | W (um) | L (um) |
|---|---|---|
| input pair, each side | 4.00 (two halves of 2.00) | 0.26 |
| input tail | 0.45 | 0.13 |
| input-stage resets | 0.30 | 0.13 |
| intermediate pair | 2.50 | 0.26 |
| latch NMOS pair | 2.00 | 0.26 |
| latch PMOS pair | 4.00 | 0.26 |
| latch tail | 6.00 | 0.13 |
| SAE inverter, NMOS and PMOS | 0.60 and 1.20 | 0.13 |
| buffers, NMOS and PMOS | 1.00 and 1.00 | 0.13 |
| NAND2, NMOS and PMOS | 1.20 and 1.20 | 0.13 |
| output inverter, NMOS and PMOS | 1.00 and 2.00 | 0.13 |

The sizes were chosen with the offset estimate and the two benches, candidate by candidate. They are not the output of an optimiser run.

## Why a double-tail latch

A StrongARM latch was tried first. With its inputs at VDD less 50 mV, the input pair is driven far into strong inversion as soon as the tail turns on, and its gain ahead of the latch stays near 1 to 2. The latch pairs, in series with the input pair and sharing its tail, then set most of the offset. Shortening the decision and lowering the offset pull the tail and the latch devices in opposite directions. The trials below are schematic runs at tt (offset sigma of 40 mismatch samples, sense delay with 11.7 fF on each data line).

| trial | input pair | tail | latch NMOS, PMOS | offset sigma (mV) | sense delay at tt (ps) |
|---|---|---|---|---|---|
| StrongARM | 4.8/0.13 | 2.0/0.13 | 1.0/0.13, 1.0/0.13 | 26.2 | |
| StrongARM | 4.8/0.13 | 0.5/0.13 | 4.0/0.13, 2.0/0.13 | 19.0 | |
| StrongARM | 8.0/0.13 | 0.3/0.50 | 4.0/0.26, 2.0/0.26 | 6.7 | no decision in 500 ps |
| StrongARM | 8.0/0.13 | 0.6/0.13 | 4.0/0.26, 2.0/0.26 | 8.0 | 559 |
| StrongARM | 4.0/0.26 | 0.6/0.13 | 4.0/0.26, 2.0/0.26 | 10.9 | fails at tt |

Only the StrongARM trials with long latch devices and a weak tail came near the offset limit, and they were slower than the sense-delay limit by more than a factor of 2 and did not decide at every corner. The double-tail latch gives the latch its own tail, so the input stage can run at a low current for gain while the latch is driven hard. This is the reason for the change.

The NAND latch also showed how its load leans on the amplifier. With the latch outputs on the upper device of each NAND stack, the gate load of that device depends on the value held, and the StrongARM's nominal offset was 36 mV towards the held value. Driving the lower device cut it to 4 mV, and the buffers of the double-tail latch remove the held value from the latch's load.

## Offset estimate

`python3 -m samsize.model.offset` gives, at each corner, the referral factor of every device pair times its Pelgrom sigma from the fitted coefficients (runs/model.md). A factor is the change of the input offset, found by the offset bench's own bisection, per volt of a 10 mV threshold shift placed on one side of that pair alone, through a source in series with its gate in a copy of the cell. The pairs add in quadrature. The buffer's factor is 0.00 to 0.01, so it does not count.

| corner | input | intermediate | latch NMOS | latch PMOS | estimate (mV) | half-width pair (mV) |
|---|---|---|---|---|---|---|
| tt | 1.006 x 5.40 | 0.371 x 6.70 | 0.049 x 7.44 | 0.488 x 3.30 | 6.19 | 8.11 |
| ss_hot | 0.996 x 5.40 | 0.420 x 6.70 | 0.059 x 7.44 | 0.596 x 3.30 | 6.39 | 8.26 |
| ff_cold | 1.006 x 5.40 | 0.361 x 6.70 | 0.039 x 7.44 | 0.459 x 3.30 | 6.14 | 8.08 |
| sf_cold | 1.006 x 5.40 | 0.244 x 6.70 | 0.020 x 7.44 | 0.303 x 3.30 | 5.76 | 7.83 |
| fs_hot | 0.996 x 5.40 | 0.693 x 6.70 | 0.137 x 7.44 | 0.986 x 3.30 | 7.88 | 9.20 |

The estimate meets its target of 8.5 mV at every corner. fs_hot is the worst corner, because its fast input stage leaves the slow PMOS latch little time, so the intermediate and latch PMOS pairs are referred with nearly unit factors there.

With the input pair at half width the estimate stays between 7.8 and 9.2 mV, under the 10 mV limit, so the planted fault sa_pair_half_width is not expected to fail the offset row (design-review finding R9). The design is not weakened to catch it.

### Against a Monte Carlo of the whole amplifier

`python3 -m samsize.model.offset --monte-carlo 40 --corners fs_hot tt` runs 40 mismatch samples of the whole amplifier on seeds 101 to 140, other than signoff's, each found by the bench's bisection.

| corner | estimate (mV) | 40 samples (mV) | estimate over samples | goal |
|---|---|---|---|---|
| fs_hot | 7.88 | 8.71 (mean -0.11) | 0.904 | within 25 %, met |
| tt | 6.19 | 7.05 (mean -0.18) | 0.878 | within 25 %, met |

The estimate reads about 10 % low. It leaves out the current-factor mismatch of each pair and the tail and reset devices. A 40-sample sigma carries about 11 % of error of its own.

### One factor by hand

The intermediate pair is referred through the gain of the input stage. An input difference changes the two output currents of the input stage by gm/Id times it, and both outputs fall together by about VDD less the intermediate devices' threshold before the latch is released, so the factor is 1 / (gm/Id (VDD - Vth)). The pair's gm/Id falls during evaluation while the tail pulls its source down, from its value as evaluation starts to its value with the source at VSS (`templates/benches/input_stage.sp.j2`).

| corner | gm/Id, start and end (1/V) | VDD - Vth (V) | factor by hand | factor simulated |
|---|---|---|---|---|
| tt | 9.34 to 1.94 | 0.860 | 0.125 to 0.599 | 0.371 |
| fs_hot | 7.59 to 1.81 | 0.949 | 0.139 to 0.583 | 0.693 |

At tt the simulated factor lies inside the hand bracket, and the gain it implies (2.7) is in the range of 1 to 2 or a little above that design-review finding R6 gives. At fs_hot it lies 19 % above the bracket, because the latch is released before the input stage has fallen the whole way. The bracket is a factor of 5 wide, so this hand check alone cannot catch a factor-of-2 error in a referral factor. The tight check of the estimate is the Monte Carlo comparison above.

## Sign-off

`signoff run signoff/slice.toml` on the extracted cell. The first column is the run with capacitance only, on the working tree of commit 773f6f6 and again in CI on commit 6cbb584. The second is the run with resistance and capacitance, on the working tree of the commit that set `parasitics = "rc"`.

| row | limit | capacitance only | R and C | worst corner | status |
|---|---|---|---|---|---|
| sa_offset_sigma, sigma of 40 samples | at most 10 mV | 5.45 to 7.80 mV | 5.45 to 7.94 mV | fs_hot | met |
| sense_delay | at most 250 ps | 536 to 898 ps | 554 to 917 ps | ss_hot | missed |
| kickback (stretch) | none | 174 to 257 mV | 173 to 253 mV | | printed |

With the offset bench of design review A1, which bisects each sample with DOUT held low and held high on data lines set through switches onto 9.8 fF and released before SAE, `signoff sim signoff/slice.toml sa_offset` on the extracted cell (R and C, commit 0a716be) gives a sigma of 6.07 to 6.36 mV (worst at fs_hot), within the limit, around means of 34.2 to 39.4 mV over its 40 samples per corner. Its nominal thresholds are 34.4 to 43.7 mV held low and 34.2 to 36.3 mV held high, against 0.05 to 0.15 mV and -0.18 to 0.00 mV on the schematic (`signoff sim signoff/slice.toml sa_offset --schematic --samples 0` on the same commit). The rows `sa_offset_held_low` and `sa_offset_held_high` miss their 2 mV by a factor of 17 to 22.

The rows `sa_offset_held_low` and `sa_offset_held_high` are binding, and stand in `signoff/pending` with their figures until the drawn amplifier meets them (design review A1 and A6).

### Offset search

Each sample is bisected twice on a 0.1 mV grid, first with DOUT held low and then with DOUT held high. The held-low search starts from -51.2 to 51.2 mV, which covers the spread of the half-width fault's cell (thresholds of about 40 mV with a sigma near 9 mV). The held-high search starts from 12.8 mV either side of the low end of the held-low bracket, because the extracted cell's two thresholds lie up to 12 mV apart. An end of a window is tried only when the halvings have closed in on it, so every trial lies inside the bracket that the earlier trials leave, and a flip inside both windows costs 10 and 8 trials. An end that misses the flip widens the window on its side by 6.4 mV, and each later miss by twice the growth before it, and a sample whose flip lies beyond 147.2 mV writes `unbracketed` and fails. The trial file holds each search's window, its trials, each widening and its count, and `samsize.measure` replays the search from them and fails a trial that the bracket already proved, a count that differs, a missed end without its widening, an end never tried, a bracket wider than 0.1 mV, or a DOUT not at the held value before a trial. The bench prints `trials` and `widened` for each sample.

`signoff sim signoff/slice.toml sa_offset --samples 40 -j 4` on commit 75738b4, on the extracted cell with R and C:

| corner | trials per sample, mean of 40 | most | samples widened | sigma (mV) | nominal held low (mV) | nominal held high (mV) |
|---|---|---|---|---|---|---|
| tt | 18.00 | 18 | 0 | 6.09 | 37.25 | 35.25 |
| ss_hot | 18.53 | 25 | 3 | 6.19 | 43.75 | 35.85 |
| ff_cold | 18.00 | 18 | 0 | 6.06 | 34.45 | 34.15 |
| sf_cold | 18.00 | 18 | 0 | 6.06 | 35.75 | 35.15 |
| fs_hot | 18.35 | 25 | 2 | 6.37 | 41.75 | 36.25 |

The search before this change took 23 trials of 3.5 ns for every sample. The nominal thresholds of both benches agree within the 0.1 mV of the search at every corner (the earlier bench's 37.26, 43.70, 34.42, 35.69 and 41.75 mV held low and 35.24, 35.87, 34.19, 35.18 and 36.26 mV held high, `signoff sim signoff/slice.toml sa_offset --samples 0` in a worktree of commit 6de6681). The five nominal runs took 45.6 s of CPU time against 63.6 s before.

A cell whose thresholds lie within 2 mV of zero and of each other costs 18 trials, not the 14 or so that narrower start windows would give. A held-low window of 12.8 mV either side and a held-high window of 1.6 mV either side would cost 15 trials for such a cell, but every sample of today's cell would then widen its held-low window three times and most would widen the held-high one, which costs more than the 18.0 to 18.5 above. The windows were chosen for the cell that CI signs off today and for the half-width fault, which share most of the CI time.

Each trial keeps SAE high for 1 ns and reads DOUT 520 ps after SAE falls, 3.3 ns in all, because the slowest extracted corner needs that long. `python3 runs/offset_trial.py OUT/spec/sa_offset/ss_hot` after `signoff sim signoff/slice.toml sa_offset --corner ss_hot --samples 0 --out OUT` on commit 75738b4 runs the extracted cell at ss_hot 0.2 mV past each threshold that its search found, and 0.2 mV short of it:

| held | input (mV) | threshold (mV) | DOUT at the read (V) | DOUT 50 % after SAE rise (ps) | SAE 50 % fall after its rise (ps) | DOUT 90 % ahead of the read (ps) |
|---|---|---|---|---|---|---|
| low | 43.95 | 43.75 | 1.136 | 1373 | 1001 | 19 |
| low | 43.55 | 43.75 | 0.000 | held | 1001 | held |
| high | 35.65 | 35.85 | 0.002 | 1297 | 1001 | 90 |
| high | 36.05 | 35.85 | 1.200 | held | 1001 | held |

An input 0.2 mV past the threshold decides inside the trial with DOUT held either way, and the decision held low reaches 90 % of the supply 19 ps before the read. A trial nearer the flip than that may still be moving at the read, and the search takes it at half supply, as it may within 1 mV of the flip. The 200 ps saved come from the start of the run. A shorter reset between the preset decision and the trial was tried and left out: with SAE low for about 750 ps instead of 1 ns the extracted cell's thresholds moved towards the held value, to 53.85 mV held low and 23.15 mV held high at ss_hot and 50.35 and 26.05 mV at fs_hot (`signoff sim signoff/slice.toml sa_offset --samples 0` on that bench, in the working tree of commit 6de6681). The cell's internal nodes had not recovered from the preset decision, so the bench would have measured its own timing. The slice's cycle gives SAE about 770 ps low between reads, so the same lean can be expected in the slice's reads with this cell.

The sense-delay bench carries on each data line the hand model's budget less the cell's own input (design review A5). `python3 -m samsize.model.checks --decision` on commit 4a4cf44 runs the slice's read bench on the schematic and then the sense-delay bench at the differential that the read bench had at SAE, and sets the two decisions, SAE at 50 % to DOUT at 50 %, side by side (the read bench's is the slower read's access less its own time from WL to SAE):

| corner | differential at SAE in the read bench (mV) | decision inside the read bench (ps) | sense-delay bench at that input (ps) | bench over read | within 10 % |
|---|---|---|---|---|---|
| tt | 209.7 | 365.5 | 369.2 | 1.010 | met |
| ss_hot | 82.5 | 473.3 | 512.0 | 1.082 | met |

The bench agrees with the decision inside the read within the review's 10 % at both corners. It reads 8 % slow at ss_hot. The read bench's lines go on developing through the mux after SAE while the bench's lines float, which would account for a difference of that sense; the cause was not traced further.

The cell is 23.53 x 16.02 um and is clean in drc and lvs. `make guard-ring` prints `guard_ring: PASS largest gap 0.000 um`, and with the guard_ring_gap fault it prints FAIL with a gap of 7.960 um, which the fault entry catches.

The sa_pair_half_width fault is not caught. With the pair at half width the row gives 8.67 to 9.80 mV with capacitance only and 8.66 to 9.89 mV with R and C, 0.1 to 0.2 mV under the limit at fs_hot, as the hand model's 7.8 to 9.2 mV foretold. On the offset bench of design review A1 it gives 8.02 to 8.89 mV, against 6.07 to 6.36 mV for the clean cell (`signoff run signoff/slice.toml --only faults` on commit 059e243). It is listed in `signoff/pending`.

The sense delay is 2 to 3.6 times its limit, and the extracted cell is 1.4 to 1.9 times slower than its schematic (373 to 484 ps). With the sizes file's data-line load of 9.8 fF in place of 14.6 fF (design review A5) the row gives 560 to 928 ps, worst at ss_hot (CI on commit 004e736). At tt the input stage takes about 250 ps to release the latch, the latch output crosses half supply about 300 ps after SAE, and the buffer, both NAND gates and the output inverter take about 100 ps each in the extracted cell. Three routes were tried and recorded above: StrongARM sizes (fast ones miss the offset by a factor of 2, matched ones take 380 to 560 ps on the schematic), double-tail sizes for speed (stronger tails and smaller intermediate devices raise the estimate to 12 to 23 mV with no gain in delay), and larger output gates (no gain). The row stays unmet. A more compact layout with shorter tracks, and an output path without the buffer stage, are the routes not yet tried.

## Topology study

The double-tail latch above meets the offset and misses the sense delay by a factor of 2 to 3.6, and at 23.53 um it is more than twice the four-column pitch of 10.72 um. Two further topologies were written as schematic cells and measured with the same benches, so that the next amplifier is chosen on figures. Each template renders subcircuit `sense_amp` with the ports `DL DLB SAE DOUT VDD VSS`, so the benches take it unchanged as `cells/sense_amp.spice`. Neither cell replaces the signed-off one, which CI still judges.

| candidate | template | sizes |
|---|---|---|
| StrongARM latch | `templates/cells/sense_amp_strongarm.spice.j2` | `design/candidates/strongarm.toml` |
| double-tail latch | `templates/cells/sense_amp_double_tail.spice.j2` | `design/candidates/double_tail.toml` |

Only sg13_lv_nmos and sg13_lv_pmos devices with ng=1 are used. The input pair of each candidate is drawn in two halves per side for the common-centroid quad, so its width is on a 20 nm grid. A candidate's sizes file holds one section named after the candidate, and `samsize.model.amplifier` refuses it when a key is unknown or missing, a width is off the grid of its pieces, or one piece lies outside the kit's 0.15 to 10 um width or 0.13 to 10 um length.

### StrongARM latch

An NMOS input pair on DL and DLB shares an NMOS tail gated by SAE. Its drains SN and SP feed the sources of a cross-coupled NMOS pair, whose drains OUTN and OUTP are the latch outputs with a cross-coupled PMOS pair above them. Four PMOS devices reset SN, SP, OUTN and OUTP to VDD while SAE is low. OUTN falls when DL is above DLB.

### Double-tail latch

The input stage is an NMOS pair with an NMOS tail gated by SAE and two PMOS resets on its outputs DIN and DIP. The latch stage is a cross-coupled pair with a PMOS tail gated by SAEB, the inverse of SAE made in the cell, and two NMOS intermediate devices gated by DIN and DIP hold the latch outputs OUTN and OUTP at VSS until the input stage has fallen. OUTN rises when DL is above DLB. The topology is that of the signed-off cell, with a stronger tail (0.76 um against 0.45 um) on a wider, shorter pair (8.26/0.13 against 4.00/0.26) and a new output stage.

### Output stage

Both candidates drive DOUT from the latch through at most two gates. Each latch output drives one inverter and one driver device, and DOUTB is the mirror image of DOUT, so both latch outputs carry the same load whatever DOUT holds.

| candidate | DOUT pulled up by | DOUT pulled down by | latch outputs while SAE is low |
|---|---|---|---|
| StrongARM | PMOS gated by OUTN | NMOS gated by the inverse of OUTP | both high |
| double-tail | PMOS gated by the inverse of OUTN | NMOS gated by OUTP | both low |

Both drivers of DOUT are off while SAE is low, and a keeper of two cross-coupled inverters (0.15/0.26 um devices) between DOUT and DOUTB holds the value. The keeper is not on the timed path and is left out of the gate count, which `gates_to_output` takes from the rendered netlist as the longest path from a latch output to DOUT.

The driver gated by a latch output turns on while both outputs still move together at the start of a decision. A held DOUT that starts to move then couples back into that latch output through the driver's gate-drain capacitance, and the amplifier leans towards the value it holds. In the StrongARM, where the PMOS driver sits directly on the falling latch output, two PMOS devices used as capacitors (neutral pmos) couple each latch output to the opposite output net, so a moving DOUT pulls both outputs alike. The nominal thresholds below, with DOUT held low and held high before each trial, show what remains of the lean.

### Measurements

`python3 -m samsize.model.amplifier --samples 200` makes every figure of both candidates at the five corners. It runs one ngspice process per run, with one thread each, on the workers it is given, and writes its runs under `build/model/amplifier`. `--every-corner` adds the Monte Carlo and both nominal thresholds at every corner, and `--hand-check` one referral factor by hand.

- The sense delay and the kickback come from `templates/benches/sa_delay.sp.j2` as it stands in this tree, with the sizes file's 9.8 fF on each data line ("plain"): the hand model's data-line budget at ss_hot less the signed-off cell's own input, 4.81 fF by AC (design review A5). A candidate brings its own input gates; the double-tail candidate's DL measures 8.87 fF by AC between reads (the hand check below). The run is repeated with a capacitor from each net of the candidate to VSS ("loaded"), whose value is the wiring that extraction found on the net of the same role in the drawn double-tail cell. The ratio is loaded over plain delay.
- The offset estimate is the referral factor of each device pair times its Pelgrom sigma from the fitted coefficients (runs/model.md), added in quadrature. A factor is found by the offset bench's bisection with a 10 mV source in series with the gate of one side of that pair, in a copy of the cell, as for the signed-off cell. The bench bisects each run twice, with DOUT held low and held high before the trial, on data lines set through switches onto 9.8 fF each and released before SAE (design review A1). The offset is the mean of the two thresholds, and the nominal offset is the bench's run without a shift, whose two thresholds are printed beside it.
- The input share is the input pair's referred variance over the sum.
- The offset sigma is taken from whole-amplifier Monte Carlo samples at the corner with the greatest estimate, each in its own process with `mos_CORNER_mismatch` and its own seed from 12001 on. signoff's own samples use other seeds.
- The area is estimated with the rule of `layout.area.estimate_um2` on a pitch of four bitcell widths from the bitcell generator. Every piece is folded into fingers no wider than the pitch less one active space, and the rows are stacked with one active space between. The gate area is the sum of W times L over every piece.

The wiring per net was read from `signoff extract signoff/slice.toml sense_amp` of the signed-off cell (after `make netlists build/gds/sense_amp.gds`) and summed over all pieces of each net with `samsize.model.capacitance.net_capacitance_ff`. The cell and its sizes are those of commit c15a88b.

| net of the drawn cell | role | StrongARM net | double-tail net | wiring (fF) |
|---|---|---|---|---|
| OUTN, OUTP | latch outputs | OUTN, OUTP | OUTN, OUTP | 13.8, 13.5 |
| DIN, DIP | first-stage outputs | SN, SP | DIN, DIP | 9.5, 11.7 |
| TAIL | input tail | TAIL | TAIL | 9.4 |
| LTAIL | latch tail | none | LTAIL | 5.4 |
| SAEB | SAE inverter output | none | SAEB | 6.8 |
| SETN, CLRN | buffer outputs | NN, NP (inverter outputs) | NN, NP (inverter outputs) | 9.2, 9.6 |
| HOLDB | output latch node | DOUTB | DOUTB | 12.8 |
| DOUT | output | DOUT | DOUT | 6.2 |
| DL, DLB | data lines | DL, DLB | DL, DLB | 4.2, 3.6 |

DOUTB takes the larger of the two output-latch nodes (HOLDB), because it is the keeper's inner node. HOLD and the NAND stacks' middle nodes (1.7 and 2.9 fF) have no counterpart in either candidate.

### Sizes

The sizes were chosen with `runs/amplifier_search.py`, a TPE search on a fixed seed over the widths and lengths of each candidate. Each trial runs the plain and loaded sense delay at ss_hot and the offset estimate at fs_hot, and its cost adds the natural logarithm of each figure's excess over its target. The best trials were then given a whole-amplifier Monte Carlo of 40 samples at fs_hot on seeds 12501 to 12540, apart from the study's own samples, with `--confirm`. For the double-tail trials the estimate reads 7 to 17 % under these samples, so the chosen trial has an estimate of 7.25 mV rather than one near the 8.5 mV target.

| search (`PYTHONPATH=. python3 runs/amplifier_search.py ...`) | trial | loaded delay at ss_hot (ps) | estimate at fs_hot (mV) | 40 samples at fs_hot (mV) | input share at fs_hot |
|---|---|---|---|---|---|
| `double_tail 60 17 7.0` (from trial 41 of `double_tail 60 15`) | 54 (chosen) | 433.8 | 7.25 | 7.80 | 0.69 |
| `double_tail 60 17 7.0` | 46 | 403.1 | 7.49 | 8.56 | 0.70 |
| `double_tail 60 17 7.0` | 43 | 403.1 | 7.69 | 8.74 | 0.73 |
| `double_tail 60 17 7.0` | 29 | 409.5 | 7.64 | 8.77 | 0.72 |
| `double_tail 60 15` | 41 | 487.0 | 7.00 | 7.66 | 0.74 |
| `double_tail 40 16 7.6` | 0 (trial 23 of `double_tail 60 15`) | 420.8 | 7.92 | 9.13 | 0.66 |
| `double_tail 40 16 7.6` | 34 | 361.0 | 8.15 | 9.76 | 0.63 |
| `double_tail 40 16 7.6` | 37 | 388.0 | 8.20 | 9.69 | 0.74 |
| `double_tail 40 16 7.6` | 39 | 394.1 | 8.01 | 9.40 | 0.69 |
| `double_tail 40 16 7.6` | 33 | 455.7 | 7.26 | 8.24 | 0.73 |
| `double_tail 40 16 7.6` | 35 | 434.9 | 6.91 | 7.55 | 0.65 |
| `double_tail 40 16 7.6` | 36 | 403.3 | 6.90 | 7.76 | 0.62 |
| `strongarm 40 16 7.6` (from trial 50 of `strongarm 60 15`) | 18 (chosen) | 445.2 | 7.78 | 7.23 | 0.45 |

The confirmations are `--confirm double_tail 17 46 43 29 54`, `--confirm double_tail 15 41`, `--confirm double_tail 16 0 37 39 34 33 35 36` and `--confirm strongarm 16 18`. The searches ran before the output-stage and keeper pairs were added to the estimate, whose factors are 0.00 to 0.02 in both candidates. The searches and confirmations ran on the benches as they stood before design review A1 and A5 were fixed: one threshold with DOUT held low, data lines on ideal sources in the offset bench, and 14.6 fF on each data line in the sense-delay bench. The figures below are from the fixed benches, and they moved: the StrongARM candidate's latch NMOS pair is referred with 0.43 to 0.60 instead of 1.07 to 1.44, so its input share rose from 0.45 to 0.61 to 0.80 to 0.89, and the double-tail candidate's intermediate pair with 0.40 to 0.45 instead of 0.21 to 0.51.

### Figures

The figures below are from `python3 -m samsize.model.amplifier --samples 200 --workers 2` on commit d14584d, on the fixed offset and sense-delay benches. The offset sigma of each candidate is from 200 samples at its worst corner (seeds 12001 to 12200), and the nominal offset is the mean of the two thresholds, printed beside it held low and held high.

Each candidate has three tables: its sizes, its figures at each corner, and each pair's referral factor times its pair sigma in mV. A summary of the targets follows them.

#### Double-tail latch (double_tail)

| device | W (um) | L (um) | pieces of each device |
|---|---|---|---|
| input | 8.26 | 0.13 | 2 |
| tail | 0.76 | 0.13 | 1 |
| reset | 0.57 | 0.13 | 1 |
| intermediate | 3.95 | 0.18 | 1 |
| latch nmos | 2.62 | 0.26 | 1 |
| latch pmos | 7.57 | 0.26 | 1 |
| latch tail | 8.61 | 0.13 | 1 |
| enable nmos | 1.71 | 0.13 | 1 |
| enable pmos | 1.38 | 0.13 | 1 |
| inverter nmos | 1.73 | 0.13 | 1 |
| inverter pmos | 0.90 | 0.13 | 1 |
| driver nmos | 1.06 | 0.13 | 1 |
| driver pmos | 3.99 | 0.13 | 1 |
| keeper nmos | 0.15 | 0.26 | 1 |
| keeper pmos | 0.15 | 0.26 | 1 |

| corner | plain delay (ps) | loaded delay (ps) | ratio | kickback (mV) | nominal offset (mV) | held low, held high (mV) | estimate (mV) | input share |
|---|---|---|---|---|---|---|---|---|
| tt | 247.0 | 341.6 | 1.38 | 442.6 | 0.02 | -0.15, 0.18 | 6.87 | 0.78 |
| ss_hot | 316.4 | 439.2 | 1.39 | 353.9 | 0.02 | -0.05, 0.09 | 6.91 | 0.77 |
| ff_cold | 198.8 | 274.9 | 1.38 | 499.0 | 0.02 | -0.15, 0.18 | 6.82 | 0.79 |
| sf_cold | 230.5 | 318.9 | 1.38 | 414.9 | -0.03 | -0.15, 0.09 | 6.76 | 0.80 |
| fs_hot | 273.2 | 381.9 | 1.40 | 447.3 | 0.02 | -0.05, 0.09 | 7.07 | 0.73 |

| corner | input | intermediate | latch nmos | latch pmos | reset | inverter | driver pmos | driver nmos | keeper |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.001 x 6.06 | 0.410 x 6.66 | 0.073 x 6.56 | 0.635 x 2.59 | 0.005 x 11.48 | 0.005 x 7.41 | 0.000 x 5.09 | 0.005 x 14.48 | 0.000 x 15.34 |
| ss_hot | 1.001 x 6.06 | 0.420 x 6.66 | 0.068 x 6.56 | 0.664 x 2.59 | 0.000 x 11.48 | 0.010 x 7.41 | 0.000 x 5.09 | 0.000 x 14.48 | 0.000 x 15.34 |
| ff_cold | 1.001 x 6.06 | 0.400 x 6.66 | 0.068 x 6.56 | 0.596 x 2.59 | 0.000 x 11.48 | 0.010 x 7.41 | 0.000 x 5.09 | 0.000 x 14.48 | 0.000 x 15.34 |
| sf_cold | 0.996 x 6.06 | 0.400 x 6.66 | 0.049 x 6.56 | 0.557 x 2.59 | 0.000 x 11.48 | 0.010 x 7.41 | 0.000 x 5.09 | 0.000 x 14.48 | 0.000 x 15.34 |
| fs_hot | 0.996 x 6.06 | 0.454 x 6.66 | 0.117 x 6.56 | 0.762 x 2.59 | 0.000 x 11.48 | 0.020 x 7.41 | 0.000 x 5.09 | 0.000 x 14.48 | 0.000 x 15.34 |

| figure | value | target | status |
|---|---|---|---|
| loaded sense delay, worst corner | 439.2 ps (ss_hot) | at most 200 ps | missed |
| offset sigma at fs_hot, 200 samples, seeds 12001 to 12200 | 7.57 mV (mean -0.12 mV) | at most 8.5 mV | met |
| input share of the offset variance, least | 0.73 (fs_hot) | at least 2/3 | met |
| kickback, worst corner | 499.0 mV (ff_cold) | printed | |
| gates from the latch to DOUT | 2 | at most 2 | met |
| area estimate on the 10.72 um pitch | 318.4 um2 (29.70 um high) | 10.72 um wide | met |
| gate area | 12.79 um2 | | |

#### StrongARM latch (strongarm)

| device | W (um) | L (um) | pieces of each device |
|---|---|---|---|
| input | 12.90 | 0.13 | 2 |
| tail | 1.77 | 0.13 | 1 |
| latch nmos | 8.57 | 0.26 | 1 |
| latch pmos | 1.05 | 0.13 | 1 |
| reset | 0.82 | 0.13 | 1 |
| inverter nmos | 0.64 | 0.13 | 1 |
| inverter pmos | 1.72 | 0.13 | 1 |
| driver nmos | 1.59 | 0.13 | 1 |
| driver pmos | 4.40 | 0.13 | 1 |
| keeper nmos | 0.15 | 0.26 | 1 |
| keeper pmos | 0.15 | 0.26 | 1 |
| neutral pmos | 2.83 | 0.13 | 1 |

| corner | plain delay (ps) | loaded delay (ps) | ratio | kickback (mV) | nominal offset (mV) | held low, held high (mV) | estimate (mV) | input share |
|---|---|---|---|---|---|---|---|---|
| tt | 233.6 | 353.1 | 1.51 | 574.5 | -0.05 | -0.73, 0.63 | 5.67 | 0.86 |
| ss_hot | 297.6 | 460.8 | 1.55 | 540.0 | 0.03 | 0.15, -0.09 | 5.71 | 0.84 |
| ff_cold | 190.4 | 285.7 | 1.50 | 606.0 | -0.05 | -0.83, 0.73 | 5.66 | 0.86 |
| sf_cold | 255.6 | 370.5 | 1.45 | 542.0 | -0.05 | -0.63, 0.54 | 5.54 | 0.89 |
| fs_hot | 229.3 | 360.9 | 1.57 | 594.6 | -0.08 | -0.34, 0.17 | 5.88 | 0.80 |

| corner | input | latch nmos | latch pmos | reset | stage reset | inverter | driver pmos | driver nmos | neutral | keeper |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.001 x 5.24 | 0.498 x 3.88 | 0.107 x 8.68 | 0.005 x 9.70 | 0.005 x 9.70 | 0.014 x 9.87 | 0.009 x 4.93 | 0.005 x 11.98 | 0.005 x 5.76 | 0.000 x 15.34 |
| ss_hot | 1.001 x 5.24 | 0.518 x 3.88 | 0.117 x 8.68 | 0.005 x 9.70 | 0.005 x 9.70 | 0.014 x 9.87 | 0.005 x 4.93 | 0.000 x 11.98 | 0.000 x 5.76 | 0.000 x 15.34 |
| ff_cold | 1.001 x 5.24 | 0.483 x 3.88 | 0.112 x 8.68 | 0.000 x 9.70 | 0.000 x 9.70 | 0.020 x 9.87 | 0.010 x 4.93 | 0.000 x 11.98 | 0.005 x 5.76 | 0.000 x 15.34 |
| sf_cold | 0.996 x 5.24 | 0.430 x 3.88 | 0.093 x 8.68 | 0.000 x 9.70 | 0.000 x 9.70 | 0.010 x 9.87 | 0.000 x 4.93 | 0.005 x 11.98 | 0.000 x 5.76 | 0.005 x 15.34 |
| fs_hot | 1.001 x 5.24 | 0.601 x 3.88 | 0.142 x 8.68 | 0.000 x 9.70 | 0.000 x 9.70 | 0.020 x 9.87 | 0.010 x 4.93 | 0.005 x 11.98 | 0.005 x 5.76 | 0.000 x 15.34 |

| figure | value | target | status |
|---|---|---|---|
| loaded sense delay, worst corner | 460.8 ps (ss_hot) | at most 200 ps | missed |
| offset sigma at fs_hot, 200 samples, seeds 12001 to 12200 | 5.59 mV (mean 0.41 mV) | at most 8.5 mV | met |
| input share of the offset variance, least | 0.80 (fs_hot) | at least 2/3 | met |
| kickback, worst corner | 606.0 mV (ff_cold) | printed | |
| gates from the latch to DOUT | 2 | at most 2 | met |
| area estimate on the 10.72 um pitch | 303.6 um2 (28.32 um high) | 10.72 um wide | met |
| gate area | 11.80 um2 | | |

### Offset at every corner

`python3 -m samsize.model.amplifier --every-corner --samples 200 --workers 3` on commit ba607dc, once for each candidate, runs 200 whole-amplifier samples at every corner on seeds 12001 to 12200, the nominal thresholds with DOUT held low and held high, and the estimate at every corner. A sample whose trial leaves DOUT between the levels counts against its corner and is left out of the sigma. The target is a sigma of at most 8.5 mV at every corner, and the estimate must lie within 15 % of the samples' sigma at tt and fs_hot.

#### Double-tail latch

| corner | sigma (mV) | mean (mV) | mean half gap (mV) | estimate (mV) | estimate over sigma | samples not decided | every sample decided, sigma at most 8.5 mV |
|---|---|---|---|---|---|---|---|
| tt | 7.25 | -0.11 | 0.14 | 6.87 | 0.947 | 0 | met |
| ss_hot | 7.32 | -0.09 | 0.07 | 6.91 | 0.943 | 0 | met |
| ff_cold | 7.26 | -0.11 | 0.16 | 6.82 | 0.939 | 0 | met |
| sf_cold | 7.12 | -0.11 | 0.13 | 6.76 | 0.949 | 0 | met |
| fs_hot | 7.57 | -0.12 | 0.06 | 7.07 | 0.935 | 0 | met |

| corner | held low (mV) | held high (mV) | high less low (mV) | within 2 mV, 1 mV apart |
|---|---|---|---|---|
| tt | -0.15 | 0.18 | 0.33 | met |
| ss_hot | -0.05 | 0.09 | 0.14 | met |
| ff_cold | -0.15 | 0.18 | 0.33 | met |
| sf_cold | -0.15 | 0.09 | 0.23 | met |
| fs_hot | -0.05 | 0.09 | 0.14 | met |

| corner | estimate over sigma | within 15 % |
|---|---|---|
| tt | 0.947 | met |
| fs_hot | 0.935 | met |

#### StrongARM latch

| corner | sigma (mV) | mean (mV) | mean half gap (mV) | estimate (mV) | estimate over sigma | samples not decided | every sample decided, sigma at most 8.5 mV |
|---|---|---|---|---|---|---|---|
| tt | 5.45 | 0.34 | 0.64 | 5.67 | 1.042 | 0 | met |
| ss_hot | 5.50 | 0.43 | 0.16 | 5.71 | 1.039 | 0 | met |
| ff_cold | 5.43 | 0.36 | 0.80 | 5.66 | 1.043 | 1 | missed |
| sf_cold | 5.34 | 0.34 | 0.60 | 5.54 | 1.038 | 0 | met |
| fs_hot | 5.59 | 0.41 | 0.27 | 5.88 | 1.052 | 0 | met |

| corner | held low (mV) | held high (mV) | high less low (mV) | within 2 mV, 1 mV apart |
|---|---|---|---|---|
| tt | -0.73 | 0.63 | 1.36 | missed |
| ss_hot | 0.15 | -0.09 | -0.23 | met |
| ff_cold | -0.83 | 0.73 | 1.56 | missed |
| sf_cold | -0.63 | 0.54 | 1.17 | missed |
| fs_hot | -0.34 | 0.17 | 0.52 | met |

Samples that did not decide, left out of the sigma:

- ff_cold, seed 12200: DOUT held high: undecided, DOUT at 1.000 V after the trial at -4.799 mV

| corner | estimate over sigma | within 15 % |
|---|---|---|
| tt | 1.042 | met |
| fs_hot | 1.052 | met |

The double-tail candidate meets the sigma target at every corner with 7.12 to 7.57 mV, every one of its 1000 samples decides, its two nominal thresholds lie within 0.18 mV of zero and 0.33 mV of each other, and its estimate reads 5 to 7 % under the samples. The StrongARM candidate has the lower sigma, 5.34 to 5.59 mV, and its estimate reads 4 to 5 % over, but one of its samples at ff_cold left DOUT at 1.000 V, between the levels, 520 ps after SAE fell, in the trial 1.5 mV above its threshold held low with which the search held high began in that run. Its latch outputs reset when SAE falls, so a decision that is not complete by then is left to the weak keeper. Its thresholds held low and held high lie 1.17 to 1.56 mV apart at tt, ff_cold and sf_cold, more than the 1 mV of design review A1's test: the value that DOUT holds moves its threshold by up to 0.83 mV each way, towards reading the opposite value.

### One factor by hand

For the double-tail candidate the intermediate pair's factor is redone by hand for its first stage. The input stage turns an input difference into a difference of its outputs of gm/Id times the fall of those outputs before the latch is released. The release is where an intermediate device sinks less current than its side's share of the latch tail's (`templates/benches/release.sp.j2`), and gm/Id is taken with the stage's outputs at VDD and at that level. That gives 1 / (gm/Id fall) = 0.19 to 0.23, half of what the offset bench finds. The bench's data lines float once their switches open, and each falling stage output pulls its own line down through the input device's gate-drain capacitance Cgd, so the difference that reaches the gates is the input less Cgd / C times the outputs' difference, C being the line's 9.8 fF load plus the cell's own input by AC. The factor by hand is then 1 / (gm/Id fall) + Cgd / C. `python3 -m samsize.model.amplifier --hand-check --candidates double_tail --workers 2` on commit d14584d:

| corner | gm/Id, outputs at VDD and at release (1/V) | fall to release (V) | Cgd over line (fF) | factor by hand | factor simulated | simulated over hand | within 30 % |
|---|---|---|---|---|---|---|---|
| tt | 11.03 and 11.36 | 0.454 | 4.98 / 18.67 = 0.267 | 0.461 to 0.466 | 0.410 | 0.89 | met |
| fs_hot | 9.71 and 8.54 | 0.519 | 4.98 / 18.67 = 0.267 | 0.465 to 0.492 | 0.454 | 0.95 | met |

The simulated factor lies 5 to 11 % under the hand value, within 30 %, so a factor-of-2 error in the referral would show. Without the kickback term it would lie 2.1 times over. The effect is that of design review A7: on loaded data lines the input stage's gain up to the release is about half what ideal sources give.

### StrongARM latch sized again

The StrongARM figures above are those of its first sizes (the sizes file at commit ba607dc), chosen by searches on the benches as they stood before design review A1 and A5. The candidate has been sized again on the offset and sense-delay benches of this tree, which drive SAE through two inverters of kit devices and set DL and DLB through switches onto 9.8 fF each before releasing them (design review F4). Its sizes file now holds the new sizes. The targets are tighter than those of the first study, because the drawn cell's wiring is not known yet:

- sense delay at most 180 ps plain and 200 ps with the wiring allowance, at every corner
- offset sigma at most 8.5 mV from 200 samples at every corner, at the bench's 9.8 fF per line and at 14 fF per line
- input share of at least 2/3 at every corner
- both nominal thresholds, held low and held high, within 2 mV
- the estimate within 15 % of the 200-sample sigma at tt and fs_hot
- an offset sigma above 10 mV at the worst corner with the input pair at half width, so that the planted fault sa_pair_half_width fails the offset row

The wiring allowance is 6 fF on each latch output (OUTN, OUTP) and each first-stage output (SN, SP) and 4 fF on every other inner net (TAIL, NN, NP, DOUTB). The ports carry the benches' own loads. The allowance is `amplifier.allowance`, and the drawn cell's wiring of the table above is kept as a third case.

#### Start point and search

The start point of issue 22 is a 9.00/0.13 input pair in two halves per side, a 9.45/0.13 tail, a 5.39/0.13 latch NMOS pair and a 1.14/0.13 latch PMOS pair. With the resets, output stage, neutralisers and keeper of the first sizes it is `runs/strongarm_starts/trial.toml`. At ss_hot it takes 184.3 ps plain and 228.2 ps with the allowance, and its estimate at fs_hot is 8.24 mV with an input share of 0.51 (`PYTHONPATH=. python3 runs/strongarm_figures.py delay --sizes runs/strongarm_starts/trial.toml --corners ss_hot` and `PYTHONPATH=. python3 runs/strongarm_figures.py estimate --sizes runs/strongarm_starts/trial.toml --corners fs_hot` on commit 8290f41). The latch NMOS pair is referred with 0.795 of its 7.09 mV (5.64 mV), nearly as much as the input pair's 5.91 mV. The strong tail pulls TAIL down at once, so the input pair runs in strong inversion with little gain ahead of the latch, and the short latch pair sets almost half of the variance.

The sizes were then searched with `runs/strongarm_search.py`, a TPE search on a fixed seed over 12 widths and lengths. Each trial runs the sense delay at ss_hot plain and with the allowance, and the nominal offset and the latch pairs' shifts at fs_hot at 9.8 and at 14 fF per line. Its cost adds the natural logarithm of each figure's excess over a goal inside the target: 172 ps plain, 192 ps with the allowance, an estimate of 7.9 mV at 14 fF, an input share of 0.70 (counted twice) and both nominal thresholds within 0.8 mV (counted half). The search `PYTHONPATH=. python3 runs/strongarm_search.py 120 13 runs/strongarm_starts/balanced.toml runs/strongarm_starts/fast.toml` ran from an uncommitted copy of the script, with the cost and the searched sizes committed in 1f295b4, and the second search below, run from the committed script, repeats its two start trials exactly. The two start files are the best trials of two earlier searches of the same kind, whose scripts were not kept.

Every one of its 102 trials that meets the share has a latch NMOS pair 0.20 um long, and none of them is faster than 183.0 ps plain or 216.4 ps with the allowance at ss_hot. The start file `fast.toml` (trial 1 of the search) shows the other end of the trade-off: with a 3.18/0.13 latch NMOS pair and a 0.54/0.13 latch PMOS pair it takes 168.2 ps plain and 193.6 ps with the allowance, but its estimate at fs_hot is 8.91 mV at 9.8 fF and 9.70 mV at 14 fF, with an input share of 0.41. Trial 109 was taken (cost 0.19, 183.4 and 216.7 ps). Its neutral PMOS was then widened from 1.30 to 1.60 um, which centres both nominal thresholds (below) and costs 1.4 ps at ss_hot.

A second search with the share left out of the cost and goals of 170 ps, 190 ps and 8.3 mV (`PYTHONPATH=. python3 runs/strongarm_search.py 40 17 runs/strongarm_starts/fast.toml runs/strongarm_starts/balanced.toml --goals 170 190 8.3 0` on commit 8290f41) looked between the two ends. Of its 40 trials only the fast start and trial 33 meet both delay targets at ss_hot. Trial 33 takes 165.6 and 196.5 ps with an estimate of 8.90 mV at 14 fF, an input share of 0.50 and nominal thresholds of 3.65 and -2.45 mV at fs_hot. The best trial by its cost (trial 20) takes 177.4 and 204.3 ps with an estimate of 8.30 mV at 14 fF and an input share of 0.53.

#### Sizes

| device | W (um) | L (um) | pieces of each device |
|---|---|---|---|
| input | 11.74 | 0.13 | 2 |
| tail | 9.90 | 0.13 | 1 |
| latch nmos | 7.45 | 0.20 | 1 |
| latch pmos | 2.50 | 0.13 | 1 |
| reset | 1.11 | 0.13 | 1 |
| inverter nmos | 0.44 | 0.13 | 1 |
| inverter pmos | 3.30 | 0.13 | 1 |
| driver nmos | 3.59 | 0.13 | 1 |
| driver pmos | 3.48 | 0.13 | 1 |
| keeper nmos | 0.15 | 0.26 | 1 |
| keeper pmos | 0.15 | 0.26 | 1 |
| neutral pmos | 1.60 | 0.13 | 1 |

#### Sense delay and kickback

`PYTHONPATH=. python3 runs/strongarm_figures.py delay --workers 3` on commit 4595b53. The kickback is the sense-delay bench's, on the plain cell.

| corner | plain (ps) | with the allowance (ps) | allowance over plain | with the drawn cell's wiring (ps) | kickback, plain (mV) |
|---|---|---|---|---|---|
| tt | 151.2 | 177.6 | 1.17 | 194.4 | 631.0 |
| ss_hot | 184.8 | 217.6 | 1.18 | 244.2 | 617.2 |
| ff_cold | 123.6 | 145.9 | 1.18 | 158.7 | 648.4 |
| sf_cold | 166.7 | 196.3 | 1.18 | 205.3 | 618.6 |
| fs_hot | 142.7 | 166.5 | 1.17 | 192.1 | 628.5 |

ss_hot misses both delay targets, by 4.8 ps plain and 17.6 ps with the allowance, and every other corner meets them. At ss_hot with the allowance TAIL crosses half supply 16.9 ps after SAE, the first-stage outputs 50.6 ps, the latch outputs 119.1 to 119.3 ps, the inverter outputs 182.8 to 183.2 ps and DOUT 206.4 (rising) and 217.6 (falling) ps (`PYTHONPATH=. python3 runs/amplifier_nodes.py strongarm ss_hot allowance` on commit 8290f41). After the latch outputs cross half supply, the output stage takes 87 ps to the rising DOUT and 98 ps to the falling one, about as long as on the plain cell (86 and 84 ps after 98.4 to 99.0 ps, `PYTHONPATH=. python3 runs/amplifier_nodes.py strongarm ss_hot plain`), so most of the allowance's cost (21 ps) lies ahead of the latch outputs, on SN, SP, OUTN and OUTP. The latch NMOS pair, which the input share needs at 7.45/0.20 um, holds the decision there. A shorter, narrower pair regenerates faster, but it is referred to the input with about 0.8 of a larger pair sigma.

#### Offset

`python3 -m samsize.model.amplifier --every-corner --samples 200 --candidates strongarm --workers 3` on commit 4595b53, seeds 12001 to 12200:

| corner | sigma (mV) | mean (mV) | mean half gap (mV) | estimate (mV) | estimate over sigma | samples not decided | every sample decided, sigma at most 8.5 mV |
|---|---|---|---|---|---|---|---|
| tt | 5.83 | 0.52 | 0.06 | 6.09 | 1.044 | 0 | met |
| ss_hot | 5.82 | 0.57 | 0.09 | 6.17 | 1.061 | 0 | met |
| ff_cold | 5.90 | 0.51 | 0.06 | 6.08 | 1.030 | 0 | met |
| sf_cold | 5.70 | 0.48 | 0.07 | 5.93 | 1.040 | 0 | met |
| fs_hot | 6.13 | 0.64 | 0.06 | 6.40 | 1.043 | 0 | met |

| corner | held low (mV) | held high (mV) | high less low (mV) | within 2 mV, 1 mV apart |
|---|---|---|---|---|
| tt | 0.05 | 0.15 | 0.10 | met |
| ss_hot | 0.15 | 0.05 | -0.10 | met |
| ff_cold | 0.05 | 0.15 | 0.10 | met |
| sf_cold | 0.05 | 0.15 | 0.10 | met |
| fs_hot | 0.15 | 0.05 | -0.10 | met |

| corner | estimate over sigma | within 15 % |
|---|---|---|
| tt | 1.044 | met |
| fs_hot | 1.043 | met |

Each pair's referral factor times its pair sigma in mV, with the estimate and the input share at each corner (`python3 -m samsize.model.amplifier --candidates strongarm --samples 40 --workers 3` on commit 4595b53):

| corner | input | latch nmos | latch pmos | reset | stage reset | inverter | driver pmos | driver nmos | neutral | keeper | estimate (mV) | input share |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.000 x 5.40 | 0.530 x 4.81 | 0.175 x 6.04 | 0.000 x 8.47 | 0.000 x 8.47 | 0.050 x 11.39 | 0.010 x 5.34 | 0.000 x 8.36 | 0.005 x 7.23 | 0.000 x 15.34 | 6.09 | 0.79 |
| ss_hot | 1.000 x 5.40 | 0.565 x 4.81 | 0.190 x 6.04 | 0.000 x 8.47 | 0.005 x 8.47 | 0.045 x 11.39 | 0.015 x 5.34 | 0.000 x 8.36 | 0.005 x 7.23 | 0.000 x 15.34 | 6.17 | 0.76 |
| ff_cold | 1.000 x 5.40 | 0.520 x 4.81 | 0.190 x 6.04 | 0.000 x 8.47 | 0.000 x 8.47 | 0.050 x 11.39 | 0.015 x 5.34 | 0.000 x 8.36 | 0.005 x 7.23 | 0.000 x 15.34 | 6.08 | 0.79 |
| sf_cold | 1.000 x 5.40 | 0.460 x 4.81 | 0.155 x 6.04 | 0.000 x 8.47 | 0.000 x 8.47 | 0.045 x 11.39 | 0.010 x 5.34 | 0.000 x 8.36 | 0.005 x 7.23 | 0.000 x 15.34 | 5.93 | 0.83 |
| fs_hot | 1.000 x 5.40 | 0.640 x 4.81 | 0.230 x 6.04 | 0.000 x 8.47 | 0.010 x 8.47 | 0.055 x 11.39 | 0.020 x 5.34 | 0.000 x 8.36 | 0.005 x 7.23 | 0.000 x 15.34 | 6.40 | 0.71 |

The other pairs (resets, output drivers, neutralisers, keeper) are referred with 0.02 or less. The input share is 0.71 to 0.83, least at fs_hot, where the latch NMOS pair is referred with 0.640.

#### Offset at 14 fF per line and with the pair at half width

`PYTHONPATH=. python3 runs/strongarm_figures.py line 14 --samples 200 --workers 3` and `PYTHONPATH=. python3 runs/strongarm_figures.py half --samples 40 --workers 3` on commit 5d22eea (line) and 8290f41 (half), seeds 12001 on. The lean is the mean of half the held-low threshold less the held-high one, positive towards the held value.

At 14 fF per line:

| corner | samples decided | sigma (mV) | mean (mV) | mean lean towards the held value (mV) |
|---|---|---|---|---|
| tt | 200 of 200 | 6.14 | 0.60 | -0.04 |
| ss_hot | 200 of 200 | 6.13 | 0.66 | 0.14 |
| ff_cold | 200 of 200 | 6.25 | 0.58 | -0.03 |
| sf_cold | 200 of 200 | 5.91 | 0.54 | -0.07 |
| fs_hot | 200 of 200 | 6.65 | 0.74 | 0.10 |

With the input pair at half width (two halves of 2.935 um per side), 40 samples:

| corner | samples decided | sigma (mV) | mean (mV) | mean lean towards the held value (mV) |
|---|---|---|---|---|
| tt | 40 of 40 | 7.51 | -0.60 | -0.08 |
| ss_hot | 40 of 40 | 7.63 | -0.64 | 0.08 |
| ff_cold | 40 of 40 | 7.49 | -0.60 | -0.06 |
| sf_cold | 40 of 40 | 7.15 | -0.48 | -0.10 |
| fs_hot | 40 of 40 | 8.35 | -0.82 | 0.04 |

At 14 fF per line the sigma rises by 4 to 9 % to 5.91 to 6.65 mV and meets 8.5 mV at every corner, with every sample decided. The half-width fault is not caught. With the pair at half width the sigma rises by a factor of 1.25 to 1.36 to 7.15 to 8.35 mV over 40 samples, worst at fs_hot. Over 200 samples at fs_hot it is 8.57 mV, 1.43 mV under the 10 mV limit (`PYTHONPATH=. python3 runs/strongarm_figures.py half --samples 200 --corners fs_hot --workers 3` on commit 4326da8), and this stays a listed miss. For the fault to fail the row at fs_hot at the ratio found there (1.40) the clean cell's sigma would have to be about 7.2 mV, and the design is not weakened to catch it.

#### Lean towards the held value

Three things can make the amplifier lean towards the value DOUT holds: a reset of the inner nodes that is not complete when SAE rises, the kick on the floating lines, and the output stage's load on the latch. The output stage carries the held value into every decision. While both latch outputs fall together at the start of a decision, each PMOS driver starts to turn on, and the DOUT or DOUTB that is low starts to rise. Through the driver's gate-drain capacitance it lifts the latch output that drives it, which is the output that must fall to flip DOUT, so the amplifier resists the flip. The neutral PMOS on each latch output couples the same moving net into the other output, so both are lifted alike. Its width sets the lean (`PYTHONPATH=. python3 runs/strongarm_figures.py sweep neutral_pmos_w 0.8 1.3 1.6 2.0 2.5 --corners tt ss_hot fs_hot --workers 3` on commit 8290f41):

| corner | neutral_pmos_w 0.8 um, held low and high (mV) | neutral_pmos_w 1.3 um, held low and high (mV) | neutral_pmos_w 1.6 um, held low and high (mV) | neutral_pmos_w 2 um, held low and high (mV) | neutral_pmos_w 2.5 um, held low and high (mV) |
|---|---|---|---|---|---|
| tt | 0.95, -0.45 | 0.35, -0.05 | 0.05, 0.15 | -0.45, 0.35 | -0.95, 0.55 |
| ss_hot | 1.25, -0.75 | 0.55, -0.25 | 0.15, 0.05 | -0.35, 0.25 | -1.05, 0.55 |
| fs_hot | 1.75, -1.15 | 0.75, -0.35 | 0.15, 0.05 | -0.65, 0.45 | -1.65, 0.95 |

At the search's 1.30 um the thresholds lie 0.4 to 1.1 mV apart, leaning towards the held value, and a wider neutraliser turns the lean the other way. At 1.60 um they lie within 0.15 mV of zero at every corner (the offset table above). The resets matter as much. With the four reset devices at 0.60 um instead of 1.11 um the thresholds move to 9.25 and -9.05 mV at ss_hot and to 6.55 and -6.35 mV at fs_hot, towards the held value, and at 1.50 um they stay within 0.15 mV (`PYTHONPATH=. python3 runs/strongarm_figures.py sweep reset_w 0.6 1.11 1.5 --corners ss_hot fs_hot --workers 3` on commit 8290f41). A reset that is too weak leaves the latch output that fell in the last decision below the other when SAE rises again, so the next decision leans towards the last one, which is the held value. The kick does not add a lean of its own: at 14 fF per line the samples' mean lean is -0.07 to 0.14 mV, as at 9.8 fF.

#### Load on one line, data-line capacitance and area

With extra capacitance on DLB alone the nominal thresholds move by 16.2 to 16.6 mV per fF at every corner (`PYTHONPATH=. python3 runs/strongarm_figures.py imbalance --workers 3` on commit 4595b53). The kick of 617 to 648 mV is shared onto each line's own capacitance, so a line with more capacitance is kicked less. 0.2 fF on DLB moves both thresholds by 3.3 to 3.4 mV, and the 2 mV limit allows 0.12 fF of difference between the lines.

| corner | 0 fF on DLB, held low and high (mV) | 0.2 fF on DLB, held low and high (mV) | 0.5 fF on DLB, held low and high (mV) | 1 fF on DLB, held low and high (mV) | shift held low (mV/fF) | shift held high (mV/fF) |
|---|---|---|---|---|---|---|
| tt | 0.05, 0.15 | 3.45, 3.55 | 8.45, 8.55 | 16.55, 16.65 | 16.48 | 16.48 |
| ss_hot | 0.15, 0.05 | 3.55, 3.35 | 8.45, 8.35 | 16.45, 16.25 | 16.26 | 16.20 |
| ff_cold | 0.05, 0.15 | 3.45, 3.55 | 8.55, 8.65 | 16.65, 16.75 | 16.59 | 16.59 |
| sf_cold | 0.05, 0.15 | 3.45, 3.55 | 8.45, 8.55 | 16.45, 16.65 | 16.38 | 16.48 |
| fs_hot | 0.15, 0.05 | 3.55, 3.45 | 8.45, 8.35 | 16.45, 16.35 | 16.26 | 16.26 |

DL of the cell between reads, by AC on its schematic with SAE low and both lines at VDD (`PYTHONPATH=. python3 runs/strongarm_figures.py capacitance --workers 3` on commit 8290f41):

| corner | DL of the cell (fF) | with the bench's line (fF) |
|---|---|---|
| tt | 13.19 | 22.99 |
| ss_hot | 12.49 | 22.29 |
| ff_cold | 13.57 | 23.37 |
| sf_cold | 13.17 | 22.97 |
| fs_hot | 12.21 | 22.01 |

The area estimate on the 10.72 um pitch is 302.3 um2 (28.20 um high) with every piece in one row, and the gate area is 11.93 um2 (the study's command above). There are 2 gates from the latch to DOUT.

#### Targets

| target | limit | figure | status |
|---|---|---|---|
| sense delay, plain, every corner | at most 180 ps | 184.8 ps at ss_hot, 123.6 to 166.7 ps at the others | missed |
| sense delay with the allowance, every corner | at most 200 ps | 217.6 ps at ss_hot, 145.9 to 196.3 ps at the others | missed |
| sense delay with the first drawn cell's wiring | printed | 158.7 to 244.2 ps (ss_hot) | |
| offset sigma, 200 samples, every corner | at most 8.5 mV | 5.70 to 6.13 mV (fs_hot) | met |
| offset sigma at 14 fF per line, 200 samples, every corner | at most 8.5 mV | 5.91 to 6.65 mV (fs_hot) | met |
| input share, every corner | at least 2/3 | 0.71 (fs_hot) to 0.83 | met |
| sigma with the pair at half width, worst corner | above 10 mV | 8.57 mV (fs_hot, 200 samples) | missed |
| nominal thresholds held low and high, every corner | within 2 mV | 0.05 to 0.15 mV, 0.10 mV apart | met |
| estimate over the 200-sample sigma at tt and fs_hot | within 15 % | 1.044 and 1.043 | met |
| kickback, worst corner | printed | 648.4 mV (ff_cold) | |
| threshold shift with load on DLB alone | printed | 16.2 to 16.6 mV per fF | |
| DL capacitance of the cell between reads | printed | 12.21 (fs_hot) to 13.57 fF (ff_cold) | |
| gates from the latch to DOUT | at most 2 | 2 | met |
| area estimate on the 10.72 um pitch | printed | 302.3 um2, every piece in one row | |

The sense delay misses its targets at ss_hot alone, with a best figure of 184.8 ps plain and 217.6 ps with the allowance. The trade-off that holds it is the latch NMOS pair against the offset: the search's fast end (`fast.toml`, a 3.18/0.13 latch NMOS pair) takes 168.2 and 193.6 ps, but its estimate is 8.91 mV at 9.8 fF and 9.70 mV at 14 fF, past the sigma target, with an input share of 0.41. The second search found no sizing that meets both delay targets with an estimate under 8.9 mV at 14 fF. The half-width fault stays a listed miss, because the input pair's own mismatch is small enough that halving it leaves the sigma at 8.57 mV.

### Choice

The StrongARM latch as sized again is the choice, and the amplifier layout draws it. The first study kept the double-tail latch, and the figures above for both first sizes stand. On the fixed benches the StrongARM is the faster at every corner: plain (123.6 to 184.8 ps against 198.8 to 316.4 ps), with the allowance (145.9 to 217.6 ps against 232.7 to 369.0 ps) and with the first drawn cell's wiring (158.7 to 244.2 ps against 274.9 to 439.2 ps). The double-tail latch with the allowance misses 200 ps at every corner, by up to 169 ps, and the StrongARM misses it at ss_hot by 17.6 ps. The StrongARM also has the lower offset sigma (5.70 to 6.13 against 7.12 to 7.57 mV), keeps its sigma target at 14 fF per line, decides in every one of its 1000 samples, has nominal thresholds within 0.15 mV of zero and a smaller area estimate (302.3 against 318.4 um2). Its input share is the lower of the two (0.71 against 0.73 at fs_hot), and both meet 2/3.

Three things count against the StrongARM, and each is carried into the layout and the slice. Its kick on the floating lines is larger (617 to 648 mV against 354 to 499 mV), so 0.12 fF of difference between DL and DLB moves its threshold by 2 mV, and the lines must be drawn as mirror images (design review F5). Its DL capacitance is 12.2 to 13.6 fF against 8.87 fF, which slows the data-line differential of the read. And the half-width fault escapes at its low sigma.

The double-tail figures with the allowance are from `PYTHONPATH=. python3 runs/strongarm_figures.py delay --candidate double_tail --workers 3` on commit 8290f41, whose plain and drawn-wiring figures repeat those of the first study.

| target | limit | double-tail latch | StrongARM latch, sized again |
|---|---|---|---|
| sense delay, plain, every corner | at most 180 ps | missed, 316.4 ps (ss_hot) | missed, 184.8 ps (ss_hot) |
| sense delay with the allowance, every corner | at most 200 ps | missed, 369.0 ps (ss_hot) | missed, 217.6 ps (ss_hot) |
| sense delay with the first drawn cell's wiring | printed | 274.9 to 439.2 ps | 158.7 to 244.2 ps |
| offset sigma, 200 samples, every corner | at most 8.5 mV | met, 7.12 to 7.57 mV | met, 5.70 to 6.13 mV |
| offset sigma at 14 fF per line | at most 8.5 mV | not run | met, 5.91 to 6.65 mV |
| input share, every corner | at least 2/3 | met, 0.73 (fs_hot) | met, 0.71 (fs_hot) |
| sigma with the pair at half width, worst corner | above 10 mV | not run | missed, 8.57 mV (fs_hot) |
| nominal thresholds held low and high | within 2 mV | met, 0.33 mV apart at most | met, 0.10 mV apart at most |
| estimate over 200-sample sigma at tt and fs_hot | within 15 % | met, 0.935 to 0.947 | met, 1.043 to 1.044 |
| kickback, worst corner | printed | 499.0 mV (ff_cold) | 648.4 mV (ff_cold) |
| DL capacitance of the cell | printed | 8.87 fF (tt) | 12.21 to 13.57 fF |
| gates from the latch to DOUT | at most 2 | 2 | 2 |
| area estimate | printed | 318.4 um2 | 302.3 um2 |

### Targets for the next issue

The next issue draws the StrongARM candidate and proves these after R and C extraction. Their state on the schematic:

- Sense delay at most 200 ps at every corner after extraction, with its schematic delay and their ratio (the specification's row is 250 ps). On the schematic it is 123.6 to 184.8 ps, 145.9 to 217.6 ps with the allowance and 158.7 to 244.2 ps with the first drawn cell's wiring, worst at ss_hot, where the 180 and 200 ps targets are missed. The trade-off that holds it is the latch NMOS pair against the offset (above). The cell is drawn compact, with short latch and output nets, because with the first drawn cell's wiring it would take 244.2 ps at ss_hot, 5.8 ps inside the row.
- Offset sigma at most 8.5 mV from 200 samples at every corner on the schematic, on seeds other than signoff's: met, 5.70 to 6.13 mV, and 5.91 to 6.65 mV at 14 fF per line.
- The input pair carrying at least two thirds of the offset variance at every corner: met, 0.71 to 0.83.
- Both nominal thresholds within 2 mV after extraction. On the schematic they lie within 0.15 mV. They follow the neutralisers' width, the resets' width and any difference between the two halves' loads, so the cell is drawn mirror-symmetric and the reset devices keep their 1.11 um.
- DL and DLB within 0.12 fF of each other, which keeps the threshold within 2 mV at 16.2 to 16.6 mV per fF.
- Kickback, printed with its worst corner: 648.4 mV at ff_cold on the 9.8 fF floating lines of the sense-delay bench.
- The half-width fault: a listed miss, 8.57 mV at fs_hot on the schematic.
