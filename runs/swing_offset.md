# Swing against offset

The swing-against-offset bench measures on the slice itself what the bitline row and goal of the specification assume, the data-line differential that the amplifier receives at SAE against the amplifier's offset. It runs the read cycle of the slice's read bench with a candidate amplifier in place of the signed-off cell. For the nominal slice it gives the differential at SAE against t_sae at every corner. For each mismatch sample of the amplifier it finds the least differential at SAE that the slice still reads correctly both ways, and that in-situ threshold is compared sample by sample with the offset bench's thresholds of the same amplifier. The comparison shows whether the offset bench's floating lines are the slice's (design review F2) and whether the slice's own lines move the threshold (F5).

## Bench

The deck is rendered from `templates/benches/swing_offset.sp.j2` by `samsize/model/swing_offset.py`, on the slice's cells with the candidate's cell written over `sense_amp.spice`. It drives the slice through the drivers of the other slice benches, so SAE passes the same delay chain, and WL and COL fall at SAE's source edge as in every read. Each trial is two cycles of column 2: a write of the opposite value to row 2, which leaves the data lines leaning against the read, then the timed read of row 5. The read cell and DOUT start at opposite values by `.ic`. The parameter `read_one` selects the value read, and DIN of the write follows it, so one ngspice run serves both reads and keeps its mismatch sample across `alterparam` and `reset`. t_sae is a parameter of the deck, and every edge that moves with it is an expression of it.

A trial records DOUT at the end of the read cycle's precharge and at the end of the cycle, the differential v(DL) - v(DLB) when SAE reaches half supply (signed so that it favours the value read), and whether the selected mux leg is off at that moment (COL below 10 % and its inverse above 90 % of the supply). A read is correct when DOUT has passed 90 % or 10 % of the supply towards the value read by the end of the cycle. DOUT must be at the other value before every trial.

For each read the search first tries t_sae at 30 ps, where the wordline hardly rises and the differential is the lean left by the write, 0.0 to 1.2 mV against the read. A read that is correct there needs less than that, and its search ends. Otherwise the search bisects t_sae between the floor and the t_sae at which the nominal slice gives 25 mV both ways at the sample corner (140 ps at fs_hot). An end of the window is tried only when the halvings have closed in on it, and an end that fails widens the window, up to 400 ps. The search stops when the differentials of its bracket lie within 0.1 mV, and the read's need is the middle of that bracket.

The read that needs the greater differential binds. As a threshold on v(DL) - v(DLB) it is the need of the read of 1, which starts from DOUT low, or minus the need of the read of 0, which starts from DOUT high. These are the forms of the offset bench's thresholds held low and held high. The offset bench's figure for the same sample is taken in the same way, its threshold held low when that exceeds minus its threshold held high, and its threshold held high otherwise. A sample has no in-situ threshold when both reads are correct at the floor, or when the read that was correct at the floor may need more than the other. It is listed and left out on both benches, and 48 seeds are run so that at least 40 samples are compared.

`python3 -m samsize.measure swing` reads a run's trial file and replays the search. Every trial must lie inside the bracket that the trials before it prove, a widening must follow a failed end, the last bracket must be within 0.1 mV with both ends tried, and every failed trial must have a smaller differential than every correct one. It refuses a run with a trial whose mux leg is on at SAE, because the amplifier would then decide with a bitline attached. The study keeps such trials and counts them against its verdict.

Only SAE's last two inverters and the amplifier carry the kit's mismatch. Every other device of the bench and the slice has `mm_ok=0`, which draws nothing. The kit draws in netlist order, so SAE's four driver devices and then the amplifier take the same numbers as the SAE driver and the amplifier of the offset bench with the same seed. A test prints the threshold and mobility draws of all 27 devices of the StrongARM in both benches and requires them to be equal. The seeds run from 22001, and signoff's are 1 to 40.

The transient step limit is 4.97 ps, where the read bench has 1.97 ps. Four samples searched again with 1.97 ps (`PYTHONPATH=. python3 runs/swing_offset_step.py 1.97p 22002 22006 22009 22038` on commit ab47da1) moved by 0.016 to 0.056 mV.

## Run

`PYTHONPATH=$PWD taskset -c 7 python3 -m samsize.model.swing_offset --workers 1 --plot runs/swing_offset.png` was run on commit 7009421. That commit has the isolated read cycle (WL and COL fall at SAE's source edge, SAE passes four more inverters, t_sae 200 ps) and the StrongARM candidate of design/candidates/strongarm.toml (input pair 12.90/0.13, tail 1.77/0.13, latch NMOS 8.57/0.26), not the resized StrongARM of design review F1. The candidate is an argument of the command (`--candidate`, `--sizes`), so the run can be repeated with the chosen sizes. The sweep at five corners and the 48 samples at fs_hot, with 514 search trials, took about 55 minutes on one core. The tables below are the command's output, and the plot was written by the same run.

## Differential at SAE against t_sae

The differential at SAE is the lesser of the reads of 0 and 1, in mV. It stays at the lean left by the write until t_sae reaches 70 to 120 ps, and then grows by 1.5 to 3 mV per ps of t_sae. In every sweep trial the selected mux leg was off when SAE reached half supply.

| t_sae (ps) | tt | ss_hot | ff_cold | sf_cold | fs_hot |
|---|---|---|---|---|---|
| 30 | -0.2 | -1.2 | -0.0 | -0.1 | -0.7 |
| 40 | -0.2 | -1.2 | -0.0 | -0.1 | -0.7 |
| 50 | -0.2 | -1.2 | -0.0 | -0.1 | -0.7 |
| 60 | -0.2 | -1.2 | -0.0 | -0.0 | -0.6 |
| 70 | -0.2 | -1.1 | 0.5 | -0.0 | -0.5 |
| 80 | -0.1 | -1.1 | 4.4 | -0.0 | 0.0 |
| 100 | 3.5 | -1.0 | 33.1 | 1.4 | 6.1 |
| 120 | 21.4 | 0.3 | 85.8 | 18.0 | 23.5 |
| 140 | 56.1 | 7.7 | 147.8 | 56.2 | 52.9 |
| 160 | 101.2 | 24.8 | 209.4 | 105.6 | 91.2 |
| 180 | 150.1 | 51.2 | 266.8 | 156.9 | 134.1 |
| 200 | 198.6 | 84.1 | 318.1 | 206.4 | 178.5 |
| 240 | 287.6 | 157.2 | 408.1 | 296.7 | 263.6 |

The plot draws five times the offset bench's sigma of the mean of both thresholds over the compared samples at fs_hot (6.15 mV, so 30.7 mV) and the 50 mV of the bl_diff_at_sae row, which is five times the 10 mV limit on the sigma. The grey vertical line is the design's t_sae of 200 ps. There the least differential is 84.1 mV (ss_hot), 2.7 times the line, and at 180 ps it was 51.2 mV, 1.2 mV above the row.

![Differential at SAE against t_sae](swing_offset.png)

## In-situ threshold against the offset bench

| figure | value | limit | status |
|---|---|---|---|
| samples decided on both benches | 48 of 48 | all | met |
| samples with an in-situ threshold, compared below | 47 | at least 40 | met |
| search trials with the mux leg on when SAE reaches half | 0 of 514 | none | met |
| in-situ sigma | 5.75 mV | | |
| offset bench sigma, threshold of the binding read | 5.93 mV | | |
| in-situ over offset bench | 0.970 | within 15 % | met |
| in-situ mean (in-situ nominal offset) | -0.73 mV | within 2 mV | met |
| offset bench mean and sigma of the mean of both thresholds | -1.01 and 6.15 mV | | |
| in-situ less offset bench, mean and sigma | 0.24 and 1.22 mV | | |
| search window at fs_hot | 30 to 140 ps | | |

| seed | in-situ (mV) | read of 0 needs (mV) | read of 1 needs (mV) | trials, leg on | offset bench, held low and high (mV) | offset bench, binding read (mV) |
|---|---|---|---|---|---|---|
| 22001 | -0.17 | 0.17 | -0.48 or less | 10, 0 | -1.55, -0.95 | -0.95 |
| 22002 | 15.34 | -0.54 or less | 15.34 | 13, 0 | 16.65, 17.15 | 16.65 |
| 22003 | -3.83 | 3.83 | -0.78 or less | 11, 0 | -4.05, -3.55 | -3.55 |
| 22004 | 2.29 | -0.76 or less | 2.29 | 11, 0 | 1.85, 2.35 | 1.85 |
| 22005 | 0.15 | -0.79 or less | 0.15 | 9, 0 | -0.25, 0.35 | -0.25 |
| 22006 | -8.90 | 8.90 | -0.52 or less | 12, 0 | -11.85, -11.05 | -11.05 |
| 22007 | 0.38 | -0.70 or less | 0.38 | 10, 0 | -0.95, -0.45 | -0.45 |
| 22008 | 1.08 | -0.94 or less | 1.08 | 10, 0 | -0.75, 0.05 | 0.05 |
| 22009 | -11.05 | 11.05 | -0.94 or less | 12, 0 | -11.55, -10.85 | -10.85 |
| 22010 | 0.23 | -0.55 or less | 0.23 | 10, 0 | 1.45, 2.55 | 1.45 |
| 22011 | 3.13 | -0.66 or less | 3.13 | 11, 0 | 1.35, 1.55 | 1.35 |
| 22012 | -3.09 | 3.09 | -1.02 or less | 11, 0 | -4.05, -3.55 | -3.55 |
| 22013 | 1.89 | -1.18 or less | 1.89 | 10, 0 | 0.65, 1.45 | 0.65 |
| 22014 | -2.85 | 2.85 | -0.89 or less | 11, 0 | -3.75, -3.55 | -3.55 |
| 22015 | 2.70 | -0.75 or less | 2.70 | 11, 0 | 1.25, 1.65 | 1.25 |
| 22016 | -8.30 | 8.30 | -1.12 or less | 12, 0 | -7.15, -6.45 | -6.45 |
| 22017 | 9.12 | -0.90 or less | 9.12 | 12, 0 | 6.65, 7.45 | 6.65 |
| 22018 | 4.64 | -0.60 or less | 4.64 | 11, 0 | 6.15, 6.75 | 6.15 |
| 22019 | -7.44 | 7.44 | -0.82 or less | 12, 0 | -6.85, -6.25 | -6.25 |
| 22020 | 10.16 | -0.75 or less | 10.16 | 12, 0 | 10.25, 10.85 | 10.25 |
| 22021 | 0.05 | -0.05 | -0.57 or less | 9, 0 | -3.65, -2.75 | -2.75 |
| 22022 | -3.18 | 3.18 | -0.65 or less | 11, 0 | -5.95, -5.45 | -5.45 |
| 22023 | -2.13 | 2.13 | -0.60 or less | 11, 0 | -3.55, -2.95 | -2.95 |
| 22024 | -3.59 | 3.59 | -0.87 or less | 11, 0 | -3.45, -2.55 | -2.55 |
| 22025 | -2.42 | 2.42 | -0.77 or less | 11, 0 | -3.65, -2.95 | -2.95 |
| 22026 | not resolved | -0.72 | -0.63 or less | 4, 0 | -0.05, 0.55 | -0.05 |
| 22027 | -9.87 | 9.87 | -0.82 or less | 12, 0 | -11.65, -11.05 | -11.05 |
| 22028 | 0.37 | -0.44 or less | 0.37 | 10, 0 | -0.55, 0.05 | 0.05 |
| 22029 | 6.50 | -0.61 or less | 6.50 | 12, 0 | 7.75, 7.95 | 7.75 |
| 22030 | -3.11 | 3.11 | -0.38 or less | 11, 0 | -5.85, -5.45 | -5.45 |
| 22031 | 0.73 | -0.83 or less | 0.73 | 10, 0 | -1.05, -0.65 | -0.65 |
| 22032 | -2.09 | 2.09 | -0.77 or less | 11, 0 | -2.65, -2.55 | -2.55 |
| 22033 | 0.10 | -0.50 or less | 0.10 | 10, 0 | 2.55, 3.15 | 2.55 |
| 22034 | -4.36 | 4.36 | -0.93 or less | 11, 0 | -3.25, -3.05 | -3.05 |
| 22035 | 2.09 | -0.47 or less | 2.09 | 11, 0 | 2.75, 2.85 | 2.75 |
| 22036 | 3.99 | -0.70 or less | 3.99 | 11, 0 | 4.65, 4.95 | 4.65 |
| 22037 | -0.28 | -0.61 or less | -0.28 | 9, 0 | 1.15, 1.75 | 1.15 |
| 22038 | -16.79 | 16.79 | -0.86 or less | 13, 0 | -18.15, -17.25 | -17.25 |
| 22039 | 8.12 | -0.84 or less | 8.12 | 12, 0 | 8.05, 8.75 | 8.05 |
| 22040 | 1.47 | -0.66 or less | 1.47 | 11, 0 | 1.25, 1.65 | 1.25 |
| 22041 | -4.61 | 4.61 | -0.72 or less | 12, 0 | -5.05, -4.65 | -4.65 |
| 22042 | -0.92 | 0.92 | -0.91 or less | 10, 0 | -0.35, 0.15 | 0.15 |
| 22043 | -10.50 | 10.50 | -0.89 or less | 12, 0 | -11.25, -10.15 | -10.15 |
| 22044 | 0.26 | -0.26 | -0.58 or less | 9, 0 | 0.05, 0.55 | 0.05 |
| 22045 | 0.77 | -0.70 or less | 0.77 | 10, 0 | 0.85, 1.65 | 0.85 |
| 22046 | 1.81 | -0.79 or less | 1.81 | 11, 0 | 1.35, 2.05 | 1.35 |
| 22047 | -2.40 | 2.40 | -0.97 or less | 11, 0 | -3.25, -3.15 | -3.15 |
| 22048 | 0.32 | -0.32 | -0.85 or less | 7, 0 | -1.15, -0.75 | -0.75 |

The in-situ sigma is 5.75 mV over 47 samples, against 5.93 mV from the offset bench on the same amplifier draws, so it reads 3.0 % low, within the 15 % of design review F2. The offset bench's floating lines therefore stand for the slice's isolated data lines. Their mean, the in-situ nominal offset, is -0.73 mV, within 2 mV, so the slice's own lines add no offset that this bench can see on the schematic (F5). Sample by sample the in-situ threshold lies 0.24 mV above the offset bench's, with a sigma of 1.22 mV. The two benches differ in the lines' load (9.8 fF on each line beside the amplifier in the offset bench, the slice's mux legs, data-line precharge and write driver here), in the lean that the write leaves on the lines, and in how long SAE stays high (1 ns in the offset bench, to the end of the cycle here).

Seed 22026 has no in-situ threshold. Its read of 1 is correct at the floor with -0.63 mV, and its read of 0 needs -0.72 mV, so either may bind. The offset bench gives -0.05 and 0.55 mV for it, held low and held high.

Near its threshold the StrongARM can leave DOUT between the levels at the end of the cycle. In the nominal sweep at tt the read of 1 with -0.2 to -0.1 mV at SAE ended at 0.17 to 0.38 V, and in the search of seed 22001 the read of 0 ended at 0.20 V with 0.14 mV. The bench counts such a read as wrong, as the read bench does.

The extracted slice will give its data lines their real capacitance and their difference, so the same bench run on it checks F5 on the layout.
