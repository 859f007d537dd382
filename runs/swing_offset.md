# Swing against offset

The swing-against-offset bench measures on the slice itself what the bitline row and goal of the specification assume, the data-line differential that the amplifier receives at SAE against the amplifier's offset. It runs the read cycle of the slice's read bench with a candidate amplifier in place of the signed-off cell. For the nominal slice it gives the differential at SAE against t_sae at every corner. For each mismatch sample of the amplifier it finds the least differential at SAE that the slice still reads correctly both ways, and that in-situ threshold is compared sample by sample with the offset bench's thresholds of the same amplifier. The comparison shows whether the offset bench's floating lines are the slice's (design review F2) and whether the slice's own lines move the threshold (F5).

## Bench

The deck is rendered from `templates/benches/swing_offset.sp.j2` by `samsize/model/swing_offset.py`, on the slice's cells with the candidate's cell written over `sense_amp.spice`. It drives the slice through the drivers of the other slice benches, so SAE passes the same delay chain, and WL and COL fall at SAE's source edge as in every read. Each trial is two cycles of column 2: a write of the opposite value to row 2, which leaves the data lines leaning against the read, then the timed read of row 5. The read cell and DOUT start at opposite values by `.ic`. The parameter `read_one` selects the value read, and DIN of the write follows it, so one ngspice run serves both reads and keeps its mismatch sample across `alterparam` and `reset`. t_sae is a parameter of the deck, and every edge that moves with it is an expression of it.

A trial records DOUT at the end of the read cycle's precharge and at the end of the cycle, the differential v(DL) - v(DLB) when SAE reaches half supply (signed so that it favours the value read), and whether the selected mux leg is off at that moment (COL below 10 % and its inverse above 90 % of the supply). A read is correct when DOUT has passed 90 % or 10 % of the supply towards the value read by the end of the cycle. DOUT must be at the other value before every trial.

For each read the search first tries t_sae at 30 ps, where the wordline hardly rises and the differential is the lean left by the write, 0.0 to 1.2 mV against the read. A read that is correct there needs less than that, and its search ends. Otherwise the search bisects t_sae between the floor and the t_sae at which the nominal slice gives 25 mV both ways at the sample corner (140 ps at fs_hot). An end of the window is tried only when the halvings have closed in on it, and an end that fails widens the window, up to 400 ps. The search stops when the differentials of its bracket lie within 0.1 mV, and the read's need is the middle of that bracket.

The read that needs the greater differential binds. As a threshold on v(DL) - v(DLB) it is the need of the read of 1, which starts from DOUT low, or minus the need of the read of 0, which starts from DOUT high. These are the forms of the offset bench's thresholds held low and held high. The offset bench's figure for the same sample is taken in the same way, its threshold held low when that exceeds minus its threshold held high, and its threshold held high otherwise. A sample has no in-situ threshold when both reads are correct at the floor, or when the read that was correct at the floor may need more than the other. It is listed and left out on both benches, and 48 seeds are run so that at least 40 samples are compared.

`python3 -m samsize.measure swing` reads a run's trial file and replays the search. Every trial must lie inside the bracket that the trials before it prove, a widening must follow a failed end, the last bracket must be within 0.1 mV with both ends tried, and every failed trial must have a smaller differential than every correct one. It refuses a run with a trial whose mux leg is on at SAE, because the amplifier would then decide with a bitline attached. The study keeps such trials and counts them against its verdict.

Only SAE's last two inverters and the amplifier carry the kit's mismatch. Every other device of the bench and the slice has `mm_ok=0`, which draws nothing. The kit draws in netlist order, so SAE's four driver devices and then the amplifier take the same numbers as the SAE driver and the amplifier of the offset bench with the same seed. A test prints the threshold and mobility draws of all 27 devices of the StrongARM in both benches and requires them to be equal. The seeds run from 22001, and signoff's are 1 to 40.

The transient step limit is 4.97 ps, where the read bench has 1.97 ps. Four samples of the StrongARM's first sizes searched again with 1.97 ps (`PYTHONPATH=. python3 runs/swing_offset_step.py 1.97p 22002 22006 22009 22038` on commit ab47da1) moved by 0.016 to 0.056 mV.

## Run

`PYTHONPATH=$PWD taskset -c 2-7 python3 -m samsize.model.swing_offset --workers 6 --plot runs/swing_offset.png` was run on commit 2b91623 (with the folder and plot path given elsewhere, and the plot copied here). That commit has the isolated read cycle (WL and COL fall at SAE's source edge, SAE passes four more inverters, t_sae 200 ps) and the chosen StrongARM of design/candidates/strongarm.toml (input pair 11.74/0.13, tail 9.90/0.13, latch NMOS 7.45/0.20, design review F1). The sweep at five corners and the 48 samples at fs_hot, with 500 search trials, took about 13 minutes on six cores. The tables below are the command's output, and the plot was written by the same run.

The first run of the bench, `PYTHONPATH=$PWD taskset -c 7 python3 -m samsize.model.swing_offset --workers 1` on commit 7009421, had the StrongARM's first sizes (input pair 12.90/0.13, tail 1.77/0.13, latch NMOS 8.57/0.26). It gave an in-situ sigma of 5.75 mV over 47 samples against 5.93 mV on the offset bench (0.970), an in-situ mean of -0.73 mV, no trial with the mux leg on in 514, and 84.1 mV at ss_hot at the design's t_sae.

## Differential at SAE against t_sae

The differential at SAE is the lesser of the reads of 0 and 1, in mV. It stays at the lean left by the write until t_sae reaches 70 to 120 ps, and then grows by 1.5 to 3 mV per ps of t_sae. In every sweep trial the selected mux leg was off when SAE reached half supply.

| t_sae (ps) | tt | ss_hot | ff_cold | sf_cold | fs_hot |
|---|---|---|---|---|---|
| 30 | -0.0 | -0.3 | -0.0 | -0.0 | -0.2 |
| 40 | -0.0 | -0.3 | -0.0 | -0.0 | -0.2 |
| 50 | -0.0 | -0.3 | -0.0 | -0.0 | -0.2 |
| 60 | -0.0 | -0.3 | 0.0 | -0.0 | -0.2 |
| 70 | -0.0 | -0.3 | 0.5 | -0.0 | -0.1 |
| 80 | 0.0 | -0.3 | 4.7 | -0.0 | 0.5 |
| 100 | 3.9 | -0.2 | 35.1 | 1.5 | 6.9 |
| 120 | 22.7 | 1.2 | 90.9 | 19.1 | 25.2 |
| 140 | 59.4 | 8.9 | 156.7 | 59.6 | 56.3 |
| 160 | 107.1 | 27.0 | 222.0 | 112.0 | 96.6 |
| 180 | 158.8 | 54.9 | 282.7 | 166.4 | 141.7 |
| 200 | 210.1 | 89.6 | 336.9 | 218.8 | 188.4 |
| 240 | 304.1 | 166.8 | 431.9 | 314.2 | 278.1 |

The plot draws five times the offset bench's sigma of the mean of both thresholds over the compared samples at fs_hot (7.06 mV, so 35.3 mV) and the 50 mV of the bl_diff_at_sae row, which is five times the 10 mV limit on the sigma. The grey vertical line is the design's t_sae of 200 ps. There the least differential is 89.6 mV (ss_hot), 2.5 times the line, and at 180 ps it is 54.9 mV.

![Differential at SAE against t_sae](swing_offset.png)

## In-situ threshold against the offset bench

| figure | value | limit | status |
|---|---|---|---|
| samples decided on both benches | 48 of 48 | all | met |
| samples with an in-situ threshold, compared below | 45 | at least 40 | met |
| search trials with the mux leg on when SAE reaches half | 0 of 500 | none | met |
| in-situ sigma | 6.72 mV | | |
| offset bench sigma, threshold of the binding read | 7.09 mV | | |
| in-situ over offset bench | 0.948 | within 15 % | met |
| in-situ mean (in-situ nominal offset) | -0.99 mV | within 2 mV | met |
| offset bench mean and sigma of the mean of both thresholds | -1.10 and 7.06 mV | | |
| in-situ less offset bench, mean and sigma | 0.13 and 1.59 mV | | |
| search window at fs_hot | 30 to 120 ps | | |

| seed | in-situ (mV) | read of 0 needs (mV) | read of 1 needs (mV) | trials, leg on | offset bench, held low and high (mV) | offset bench, binding read (mV) |
|---|---|---|---|---|---|---|
| 22001 | -1.17 | 1.17 | 0.20 or less | 10, 0 | -0.95, -1.05 | -1.05 |
| 22002 | 17.38 | 0.37 or less | 17.38 | 12, 0 | 20.55, 20.45 | 20.55 |
| 22003 | -4.47 | 4.47 | -0.27 or less | 11, 0 | -3.45, -3.65 | -3.65 |
| 22004 | 2.13 | -0.15 or less | 2.13 | 10, 0 | 1.35, 1.15 | 1.35 |
| 22005 | 0.69 | -0.26 or less | 0.69 | 9, 0 | -0.15, -0.35 | -0.35 |
| 22006 | -12.00 | 12.00 | 0.16 or less | 12, 0 | -14.15, -14.15 | -14.15 |
| 22007 | -1.23 | 1.23 | -0.40 or less | 10, 0 | -2.65, -2.85 | -2.85 |
| 22008 | 1.30 | -0.52 or less | 1.30 | 10, 0 | -0.95, -0.95 | -0.95 |
| 22009 | -12.90 | 12.90 | -0.50 or less | 12, 0 | -12.65, -12.75 | -12.75 |
| 22010 | 1.72 | -0.26 or less | 1.72 | 10, 0 | 2.85, 2.85 | 2.85 |
| 22011 | 2.15 | 0.08 or less | 2.15 | 11, 0 | -0.25, -0.45 | -0.45 |
| 22012 | -4.38 | 4.38 | -0.71 or less | 11, 0 | -4.25, -4.25 | -4.25 |
| 22013 | 2.69 | -0.91 or less | 2.69 | 10, 0 | 1.15, 1.15 | 1.15 |
| 22014 | -5.49 | 5.49 | -0.66 or less | 11, 0 | -5.85, -6.05 | -6.05 |
| 22015 | 1.79 | -0.17 or less | 1.79 | 10, 0 | -0.05, -0.25 | -0.25 |
| 22016 | -7.49 | 7.49 | -0.32 or less | 12, 0 | -4.75, -4.85 | -4.85 |
| 22017 | 8.43 | -0.48 or less | 8.43 | 12, 0 | 5.15, 5.15 | 5.15 |
| 22018 | 6.70 | -0.32 or less | 6.70 | 11, 0 | 8.25, 8.25 | 8.25 |
| 22019 | -6.42 | 6.42 | 0.07 or less | 11, 0 | -4.45, -4.55 | -4.55 |
| 22020 | 11.51 | -0.33 or less | 11.51 | 12, 0 | 12.15, 12.05 | 12.15 |
| 22021 | -1.91 | 1.91 | -0.33 or less | 10, 0 | -4.55, -4.55 | -4.55 |
| 22022 | -5.59 | 5.59 | -0.06 or less | 11, 0 | -7.25, -7.25 | -7.25 |
| 22023 | -2.66 | 2.66 | -0.04 or less | 11, 0 | -2.75, -2.95 | -2.95 |
| 22024 | -4.01 | 4.01 | -0.32 or less | 11, 0 | -2.45, -2.55 | -2.55 |
| 22025 | -4.26 | 4.26 | -0.25 or less | 11, 0 | -4.45, -4.45 | -4.45 |
| 22026 | not resolved | -0.69 | 0.36 or less | 4, 0 | 1.15, 1.15 | 1.15 |
| 22027 | -12.00 | 12.00 | -0.39 or less | 12, 0 | -12.75, -12.85 | -12.85 |
| 22028 | 1.26 | 0.31 or less | 1.26 | 10, 0 | 0.05, -0.25 | -0.25 |
| 22029 | 8.34 | -0.08 or less | 8.34 | 12, 0 | 10.15, 10.05 | 10.15 |
| 22030 | -5.87 | 5.87 | 0.07 or less | 11, 0 | -7.95, -8.05 | -8.05 |
| 22031 | -1.48 | 1.48 | -0.49 or less | 10, 0 | -3.65, -3.75 | -3.75 |
| 22032 | -2.07 | 2.07 | 0.00 or less | 11, 0 | -1.25, -1.55 | -1.55 |
| 22033 | 1.81 | 0.07 or less | 1.81 | 10, 0 | 4.65, 4.65 | 4.65 |
| 22034 | -2.54 | 2.54 | -0.10 or less | 11, 0 | 0.25, -0.05 | 0.25 |
| 22035 | 2.75 | 0.02 or less | 2.75 | 11, 0 | 3.05, 2.85 | 3.05 |
| 22036 | 4.69 | -0.30 or less | 4.69 | 11, 0 | 5.05, 4.85 | 5.05 |
| 22037 | 1.48 | -0.19 or less | 1.48 | 10, 0 | 2.85, 2.75 | 2.85 |
| 22038 | -18.30 | 18.30 | -0.33 or less | 12, 0 | -18.35, -18.35 | -18.35 |
| 22039 | 9.16 | -0.17 or less | 9.16 | 12, 0 | 9.25, 9.05 | 9.25 |
| 22040 | 2.72 | -0.32 or less | 2.72 | 11, 0 | 2.45, 2.25 | 2.45 |
| 22041 | -4.87 | 4.87 | 0.01 or less | 11, 0 | -3.85, -4.05 | -4.05 |
| 22042 | not resolved | -0.03 or less | -0.31 or less | 2, 0 | 2.95, 2.85 | 2.95 |
| 22043 | -11.41 | 11.41 | -0.44 or less | 12, 0 | -10.75, -10.75 | -10.75 |
| 22044 | not resolved | -0.53 | 0.26 or less | 6, 0 | 1.85, 1.65 | 1.85 |
| 22045 | 1.38 | -0.10 or less | 1.38 | 10, 0 | 1.45, 1.45 | 1.45 |
| 22046 | 2.34 | -0.42 or less | 2.34 | 10, 0 | 1.85, 1.75 | 1.85 |
| 22047 | -3.86 | 3.86 | -0.30 or less | 11, 0 | -4.05, -4.25 | -4.25 |
| 22048 | -0.53 | 0.53 | -0.31 or less | 9, 0 | -0.75, -1.05 | -1.05 |

The in-situ sigma is 6.72 mV over 45 samples, against 7.09 mV from the offset bench on the same amplifier draws, so it reads 5.2 % low, within the 15 % of design review F2. The offset bench's floating lines therefore stand for the slice's isolated data lines. Their mean, the in-situ nominal offset, is -0.99 mV, within 2 mV, so the slice's own lines add no offset that this bench can see on the schematic (F5). Sample by sample the in-situ threshold lies 0.13 mV above the offset bench's, with a sigma of 1.59 mV. The two benches differ in the lines' load (9.8 fF on each line beside the amplifier in the offset bench, the slice's mux legs, data-line precharge and write driver here), in the lean that the write leaves on the lines, and in how long SAE stays high (1 ns in the offset bench, to the end of the cycle here).

Seeds 22026, 22042 and 22044 have no in-situ threshold. In 22026 and 22044 the read of 1 is correct at the floor, with 0.36 and 0.26 mV or less, and the read of 0 needs -0.69 and -0.53 mV, so either read may bind. In 22042 both reads are correct at the floor. The offset bench gives 1.15 and 1.15 mV, 2.95 and 2.85 mV, and 1.85 and 1.65 mV for them, held low and held high, so they lie near the middle of the spread, and leaving them out hides neither tail.

Near its threshold the StrongARM can leave DOUT between the levels at the end of the cycle. In the first run's nominal sweep at tt the read of 1 with -0.2 to -0.1 mV at SAE ended at 0.17 to 0.38 V, and in its search of seed 22001 the read of 0 ended at 0.20 V with 0.14 mV. The bench counts such a read as wrong, as the read bench does.

The extracted slice will give its data lines their real capacitance and their difference, so the same bench run on it checks F5 on the layout.
