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

The cell is 23.53 x 16.02 um and is clean in drc and lvs. `make guard-ring` prints `guard_ring: PASS largest gap 0.000 um`, and with the guard_ring_gap fault it prints FAIL with a gap of 7.960 um, which the fault entry catches.

The sa_pair_half_width fault is not caught. With the pair at half width the row gives 8.67 to 9.80 mV with capacitance only and 8.66 to 9.89 mV with R and C, 0.1 to 0.2 mV under the limit at fs_hot, as the hand model's 7.8 to 9.2 mV foretold. It is listed in `signoff/pending`.

The sense delay is 2 to 3.6 times its limit, and the extracted cell is 1.4 to 1.9 times slower than its schematic (373 to 484 ps). At tt the input stage takes about 250 ps to release the latch, the latch output crosses half supply about 300 ps after SAE, and the buffer, both NAND gates and the output inverter take about 100 ps each in the extracted cell. Three routes were tried and recorded above: StrongARM sizes (fast ones miss the offset by a factor of 2, matched ones take 380 to 560 ps on the schematic), double-tail sizes for speed (stronger tails and smaller intermediate devices raise the estimate to 12 to 23 mV with no gain in delay), and larger output gates (no gain). The row stays unmet. A more compact layout with shorter tracks, and an output path without the buffer stage, are the routes not yet tried.
