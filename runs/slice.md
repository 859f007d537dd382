# Slice

The slice holds 8 rows by 4 columns of the bitcell. Each column has a precharge and equaliser of three PMOS devices gated by PRE_N and one leg of the column mux, a transmission gate on each bitline driven by COL and a local inverter. The four legs join on the data lines DL and DLB, which carry a second precharge instance, the write driver and the sense amplifier. The write driver pulls DL low to write 0 and DLB low to write 1 while WE is high, each through an enable device in series with a data device.

| cell | device | W (um) | L (um) |
|---|---|---|---|
| precharge | pull-ups | 0.68 | 0.13 |
| precharge | equaliser | 0.34 | 0.13 |
| column_mux | NMOS, PMOS | 0.30, 0.72 | 0.13 |
| column_mux | inverter NMOS, PMOS | 0.30, 0.60 | 0.13 |
| write_driver | enable, data | 0.92, 0.92 | 0.13 |
| write_driver | inverter NMOS, PMOS | 0.30, 0.60 | 0.13 |

These are the hand model's start sizes (`samsize model`, runs/model.md). The bitcell and the sense amplifier are those of runs/bitcell.md and runs/sense_amp.md. The slice has no layout yet.

## Timing

Every bench edge derives from `[timing]` of the sizes file (cycle 2000 ps, t_sae 200 ps) through `samsize/stimulus.py`. PRE_N is low for the first quarter of each cycle. WE and DIN are set when it rises, WL and COL rise 50 ps later, and SAE's source edge comes t_sae after the wordline's. On a read, WL and COL fall at SAE's source edge, so the amplifier decides on data lines cut off from the bitlines (design review F2). On a write they stay high until 85 % of the cycle, because the cell flips 150 to 220 ps after WL reaches half supply (F7). COL is low between accesses (C1). Every input is driven through two inverters of kit devices, SAE through four more ahead of them (below), and each wordline through a buffer and the macro's wordline driver (4.0/0.13 PMOS, 2.0/0.13 NMOS) loaded by the other 60 columns of the row and their share of 30 fF of wire. DOUT carries 10 fF.

The wordline reaches half supply 100 to 140 ps after its source edge under that load. With t_sae at 100 ps, the hand model's first value, the differential at ss_hot was 2.3 mV. While WL stayed high to 85 % of the cycle, the read bench gave 35.3, 73.5 and 125.0 mV at ss_hot with t_sae of 150, 175 and 200 ps, and 180 ps was taken for the 65 mV target with a little margin. Once a read's wordline falls at SAE's source edge, t_sae also sets how high the wordline gets, and with 180 ps it peaked at 0.80 V at ss_hot. With the StrongARM candidate in the slice, whose input pair adds to the data lines' capacitance, the differential at ss_hot was then 51.2 mV, 1.2 mV above the row and under the 65 mV target. At 200 ps it was 83.9 mV and the access did not grow (634.9 against 638.1 ps), so t_sae is now 200 ps, with which the wordline peaks at 0.89 V at ss_hot. Both candidate figures are from the runs given below.

### Isolation before the decision

The selected mux leg must be off before SAE reaches half supply, or the amplifier decides with a bitline attached. The read bench checks it at each timed read: when SAE reaches half supply, COL must be under a tenth of the supply and the leg's own inverse (the PMOS gate) over nine tenths. A read that fails the check prints no access, differential, kickback or energy, and `dout_ok` alone, so the rows fail. The bench also prints the least time from the later of those two crossings to SAE at half supply (`leg_off_ps`).

COL passes two inverters and SAE two as well, so they arrive together, and the leg's own inverter then turns the PMOS off a stage later. With SAE through two inverters, `signoff sim signoff/slice.toml read write pattern leakage --schematic` on commit 85bce42 found COL at 0.28 to 0.49 V and its inverse still below 0 V when SAE reached half supply, at every corner, so no read figure was printed. SAE therefore passes four more inverters (1.2/0.6 um, as the first stage of each driver) ahead of its two-inverter driver, as the macro's sequencer will delay SAE behind the gating of WL and COL. Its edge at the amplifier comes from the same last two stages as before. The leg is now off 54.7 to 86.9 ps before SAE reaches half supply with the signed-off amplifier and 58.7 to 94.0 ps with the StrongARM candidate (below), least at ff_cold. With t_sae at 180 ps, the four stages moved SAE at half supply from 80.4 to 120.1 ps after WL at half supply (commit 85bce42) to 205.7 to 219.2 ps (`signoff sim signoff/slice.toml read --schematic -j 2` on commit 1afb56d), and the access figures below carry that time.

The write bench checks that the cell has flipped (Q and QB crossed) before WL falls through half supply, and prints no write time otherwise. Every write flips the cell at least 897 ps before WL falls (ss_hot, with the StrongARM candidate).

### The cycle

The cycle was 3000 ps, set for the signed-off amplifier, whose sense delay after extraction is up to 917 ps. Every timed slice bench runs a fixed number of cycles, so its length scales with the cycle (design review A3). The cycle is now 2000 ps, set for the amplifier study's chosen candidate (runs/sense_amp.md), whose slice read takes at most 386.8 ps from WL to DOUT on the schematic (below). At 2000 ps PRE_N is low for 500 ps, WL and COL of a write are high from 550 to 1700 ps, and SAE's source edge comes at 750 ps, where a read's WL and COL fall. DOUT is sampled at the next cycle's start 1250 ps after that edge, more than the signed-off cell's 917 ps after extraction.

`signoff sim signoff/slice.toml read write pattern leakage` was run on the schematic with the signed-off amplifier on commit fc4186d with `cycle_ps` set to 2000 and, in a second tree, to 1500. Both met every slice row. Against the run at 3000 ps below it, the figures moved by less than 1 % except the smallest leakage.

| row | limit | 3000 ps | 2000 ps | 1500 ps |
|---|---|---|---|---|
| read_access (ps) | at most 1200 | 412.0 to 553.9 | 412.0 to 553.7 | 411.9 to 553.8 |
| write_time (ps) | at most 400 | 153.4 to 217.4 | 153.3 to 217.6 | 153.2 to 218.3 |
| bl_diff_at_sae (mV) | at least 50 | 82.8 to 386.8 | 82.5 to 386.8 | 81.7 to 386.7 |
| pattern (words) | at least 32 | 32 | 32 | 32 |
| read_energy (fJ, stretch) | | 205.5 to 213.8 | 204.8 to 211.1 | 194.8 to 208.6 |
| leakage (nW, stretch) | | 0.82 to 127.1 | 1.19 to 127.6 | 1.52 to 127.6 |

1500 ps was not taken: its precharge phase is 375 ps, its read energy falls by up to 5 %, which suggests lines that are not fully restored, and it would leave 670 ps from SAE to the fall of WL, too little for the signed-off cell once extracted. The leakage bench measures the last 10 of 100 idle cycles, so at 2000 ps its stretch ends 200 ns in rather than 300 ns and the slowest settling corner (sf_cold) reads 1.19 nW instead of 0.82 nW. The fs_hot figure, which dominates, does not move. The leakage bench has since been replaced by an operating point, which has no cycle (below).

## Figures on the schematic

With the signed-off amplifier, from `signoff sim signoff/slice.toml read write pattern --schematic -j 2` and the same with `leakage` on commit 4433f44 (the isolated read cycle, t_sae 200 ps), with the rows held on the schematic because the slice has no layout. The column before it gives the run at the 2000 ps cycle above, in which WL and COL of a read stayed high to 85 % of the cycle and t_sae was 180 ps. The write margin is from `signoff sim signoff/slice.toml write_trip --schematic` on commit e108d61. Its bench holds the bitline at DC and does not depend on the cycle.

| row | limit | WL and COL to 85 % | isolated read | worst corner |
|---|---|---|---|---|
| read_access (ps) | at most 1200 | 412.0 to 553.7 | 521.6 to 749.2 | ss_hot |
| write_time (ps) | at most 400 | 153.3 to 217.6 | 153.2 to 216.6 | ss_hot |
| bl_diff_at_sae (mV) | at least 50 | 82.5 to 386.8 | 144.4 to 495.2 | ss_hot |
| pattern (words) | at least 32 | 32 | 32 | every corner |
| read_energy (fJ, stretch) | | 204.8 to 211.1 | 193.4 to 218.8 | |
| leakage (nW, stretch) | | 0.79 to 125.8 | 0.79 to 125.8 | fs_hot |
| write_margin (mV, stretch) | | 304.6 to 465.7 | 304.6 to 465.7 | |

Every row stays met. Access grows mostly by the time from WL to SAE, now 225.7 to 239.2 ps where it was 80 to 130 ps, because of the four inverters ahead of SAE and the 20 ps added to t_sae. The differential grows because the data lines now develop until the leg is off, 152 ps after WL reaches half supply at ss_hot, where SAE used to reach half supply 80 ps after it. Leakage is an operating point with every input idle, so the read cycle does not reach it.

The read bench reads a cell of row 5 in column 2 both ways. Each timed read follows a write of the opposite value to another cell of the same column, so the data lines start from the old value and their precharge is exercised (design review R1). Each timed read reads the value opposite to the one DOUT holds, and each timed edge checks its starting level first.

The pattern bench writes all 32 words as a checkerboard and reads them back column by column in another order. It holds each column select from its access through the next cycle's precharge and write set-up, until the next access edge, which is how a decoder gated only by SAE would drive it (design review C1 and F6). A read's column still falls at SAE's source edge, so every pattern read decides on isolated data lines, and it rises again as SAE falls, so the held stretch follows reads as well as writes. Every corner reads back 32 of 32 words with either amplifier. Before the read cycle changed, the old column's bitline was pulled to between 0.76 V (ff_cold) and 0.97 V (ss_hot) in the held stretch, and the cell written last never lost more than 6 mV. This overlap lasts only the 50 ps between the set-up and the access edge, so it is a mild form of the review's case.

Leakage is 125.8 nW at fs_hot and under 15 nW elsewhere. The fast NMOS of the 32 bitcells dominate it at 125 C.

### Leakage

The leakage bench takes an operating point of the slice with every input idle: every WL and COL low, PRE_N high, SAE, WE and DIN low. Nodesets place the array in a checkerboard and the amplifier's output latch at 1 (HOLD and DOUT high, HOLDB low). The nodesets are released as the operating point converges, so the bench then checks every storage node, every latch node and every input against the side it was set to, within a tenth of the supply, and prints no figure if one is off. The figure is the current drawn from the slice's own supply times VDD.

With PRE_N high the bitlines, the data lines and the amplifier's input tail float, and at the operating point each stands where the leakage into it balances the leakage out.

The bench it replaces ran a write in every column and a read as a transient, and averaged the supply current over the last 10 of 100 idle cycles that followed. Both were run with `signoff sim signoff/slice.toml leakage --schematic -j 2`, the transient on commit 989d1d7 and the operating point on commit 8d20493.

| corner | transient (nW) | operating point (nW) | change |
|---|---|---|---|
| tt | 1.85 | 3.08 | +66.9 % |
| ss_hot | 9.65 | 14.17 | +46.9 % |
| ff_cold | 3.55 | 4.48 | +26.1 % |
| sf_cold | 1.19 | 0.79 | -33.3 % |
| fs_hot | 127.64 | 125.80 | -1.4 % |

At fs_hot, which sets the row's greatest value, the two agree within 1.5 %. At sf_cold the operating point gives 0.79 nW, close to the 0.82 nW that the transient gave at the 3000 ps cycle, so the 1.19 nW at 2000 ps was settling that the shorter stretch had not finished, and the figure no longer depends on the cycle.

At tt, ss_hot and ff_cold the operating point reads 26 to 67 % more than the transient. In the transient the last rise of PRE_N couples the floating bitlines and data lines above VDD, and while they stay there their precharge devices return current to the supply. `python3 runs/leakage_settling.py OUT tt`, with OUT the transient run's output folder above, runs that deck on to 2 us. BL0 stands at 1.32 V at 0.2 us, 1.28 V at 1 us and 1.26 V at 2 us, and the mean supply power rises from 1.82 nW (192 to 212 ns) to 2.32 nW (0.9 to 1 us) and 2.66 nW (1.9 to 2 us), towards the operating point's 3.08 nW. The transient would need many microseconds to reach it, far more than 100 cycles.

Run again one corner at a time (`-j 1`) on the same commits, the five corners took 5.4 s against 191 s for the transient (real time, each run on one core).

## With the StrongARM candidate

`python3 -m samsize.model.amplifier --slice --candidates strongarm --corners tt ff_cold sf_cold fs_hot --workers 2`, and the same with `--corners ss_hot`, on commit 4433f44 run the read, write, pattern and leakage benches on the schematic with the study's StrongARM candidate written over `cells/sense_amp.spice`, at the design's 2000 ps cycle and t_sae of 200 ps. The candidate is the one in design/candidates/strongarm.toml on that commit (input pair 12.90/0.13, tail 1.77/0.13, latch NMOS 8.57/0.26), from the searches on the offset bench before design review A1, not the resized StrongARM of design review F1. The command refuses the StrongARM when tt and ss_hot are asked for together, because the hand model has no read budget for it yet, so ss_hot ran on its own. The leakage bench checks the candidate's keeper (DOUT high, DOUTB low) in place of the signed-off cell's output latch. The signed-off amplifier's figures on the same commit are set beside it.

| corner | access (ps) | differential at SAE (mV) | WL to SAE (ps) | mux leg off before SAE (ps) | kickback on DL (mV) | kickback on the bitline (mV) | read energy (fJ) | write (ps) | words correct | leakage (nW) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 550.8 | 198.0 | 237.9 | 71.1 | 702.3 | 9.9 | 187.5 | 200.4 | 32 | 2.21 |
| ss_hot | 634.9 | 83.9 | 246.3 | 94.0 | 691.5 | 5.9 | 181.8 | 259.1 | 32 | 12.76 |
| ff_cold | 489.0 | 317.3 | 231.1 | 58.7 | 701.3 | 13.8 | 191.0 | 166.6 | 32 | 2.47 |
| sf_cold | 622.4 | 205.5 | 243.3 | 77.7 | 669.1 | 11.1 | 179.1 | 233.4 | 32 | 0.47 |
| fs_hot | 505.7 | 178.0 | 232.2 | 70.1 | 730.8 | 8.6 | 199.5 | 194.8 | 32 | 118.17 |

With the signed-off amplifier (`signoff sim` above):

| corner | access (ps) | differential at SAE (mV) | WL to SAE (ps) | mux leg off before SAE (ps) | kickback on DL (mV) | kickback on the bitline (mV) | read energy (fJ) | write (ps) | words correct | leakage (nW) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 605.3 | 331.0 | 232.2 | 65.6 | 542.1 | 10.8 | 211.8 | 177.8 | 32 | 3.08 |
| ss_hot | 749.2 | 144.4 | 239.2 | 86.9 | 383.1 | 5.4 | 193.4 | 216.6 | 32 | 14.17 |
| ff_cold | 521.6 | 495.2 | 226.5 | 54.7 | 633.2 | 15.7 | 218.8 | 153.2 | 32 | 4.48 |
| sf_cold | 589.0 | 343.4 | 238.2 | 72.8 | 523.1 | 12.5 | 212.5 | 212.5 | 32 | 0.79 |
| fs_hot | 640.8 | 298.7 | 225.7 | 63.8 | 532.7 | 9.7 | 216.4 | 167.1 | 32 | 125.80 |

The kickback on DL is the largest excursion of the data line that the cell leaves high within 200 ps of SAE at half supply, and the kickback on the bitline that of its bitline. Both amplifiers kick the floating data lines by 0.38 to 0.73 V, and the leg being off keeps all but 5 to 16 mV of it off the bitline. The charge stays on DL and DLB until the data-line precharge restores them in the next cycle, and the read energy includes it. The candidate reads 33 to 135 ps faster than the signed-off amplifier at four corners and 33 ps slower at sf_cold, where its weak tail meets slow NMOS, and it draws 6 to 16 % less energy per read. Its larger input pair costs differential (83.9 against 144.4 mV at ss_hot) and write time (259.1 against 216.6 ps at ss_hot), because both depend on the data lines' capacitance. Every slice row is met with either amplifier.

With t_sae at 180 ps, on commit 1afb56d with the same two commands, the candidate gave 51.2 mV at ss_hot and 133.7 to 266.0 mV elsewhere, with 638.1 ps of access at ss_hot, which is why t_sae was set again (Timing, above).

## With the double-tail candidate

`python3 -m samsize.model.amplifier --slice --candidates double_tail --workers 3` on commit 0a716be runs the read and pattern benches at the five corners on the schematic, with the study's double-tail candidate written over `cells/sense_amp.spice` in place of the signed-off amplifier, at the design's 2000 ps cycle. The signed-off cell stays the design's amplifier until the next issue draws the candidate.

| corner | access (ps) | differential at SAE (mV) | WL to SAE (ps) | DOUT right | words correct |
|---|---|---|---|---|---|
| tt | 339.4 | 176.8 | 108.2 | 1 | 32 |
| ss_hot | 386.8 | 73.8 | 86.7 | 1 | 32 |
| ff_cold | 308.2 | 319.3 | 124.1 | 1 | 32 |
| sf_cold | 335.2 | 195.3 | 116.0 | 1 | 32 |
| fs_hot | 348.4 | 156.3 | 97.8 | 1 | 32 |

Access falls from 412.0 to 553.7 ps with the signed-off amplifier to 308.2 to 386.8 ps, 30 % less at ss_hot. The differential at SAE is 73.8 mV at ss_hot against 82.5 mV: the candidate's input pair is 8.26/0.13 against 4.00/0.26, and its DL measures 8.87 fF by AC between reads at tt and fs_hot (the hand check in runs/sense_amp.md) against 4.81 fF for the signed-off cell at ss_hot, so the data lines develop more slowly before SAE. Both stay above the 50 mV row, and every word reads back at every corner.

### Read budget of the hand model

The same run sets the hand model's access beside the read bench at tt and ss_hot. As for the signed-off amplifier (runs/model.md), the model's access is the bench's own time from WL to SAE plus the model's sense and output parts, here those of the double-tail candidate (`samsize.model.budget.double_tail_sense_ps` and `driver_output_ps`).

| corner | sense (ps) | output (ps) | WL to SAE, bench (ps) | model access (ps) | bench access (ps) | model over bench | within 20 % |
|---|---|---|---|---|---|---|---|
| tt | 109.9 | 22.4 | 108.2 | 240.5 | 339.4 | 0.709 | missed |
| ss_hot | 145.9 | 31.2 | 86.7 | 263.8 | 386.8 | 0.682 | missed |

Both rows miss the 20 % goal, as the signed-off amplifier's did (0.641 and 0.616), and stay listed misses. The model gives 132 ps from SAE to DOUT at tt where the slice takes 231 ps. `PYTHONPATH=. python3 runs/amplifier_nodes.py double_tail tt plain` places the candidate's nets in its own bench at 100 mV: the tail node falls 28 ps after SAE, DIN crosses half supply at 116 ps, OUTN at 171 ps, NN at 209 ps and DOUT at 239 to 247 ps. The model's sense part leaves out the time that SAE and the tail node take before the input stage draws its current, and its output part (22 ps) is a third of the 68 to 76 ps from OUTN to DOUT, because each stage is charged at its saturated current with no allowance for the slow edge that drives it.

## Planted fault

`sae_150ps_early` sets t_sae to 50 ps, 150 ps under the design's 200 ps. A read's wordline and column now fall at SAE's source edge, so the wordline gets a 50 ps pulse and rises to only 0.01 to 0.14 V. The read bench then prints its differential without the wordline's crossings, which it cannot time, and the bl_diff_at_sae row is judged in the faulty run, not voided. With the patch applied to a clone of commit 4433f44, `python3 -m samsize.cli render --sizes design/sizes.toml --build build` (the netlists target of the Makefile) and `signoff sim signoff/slice.toml read --schematic -j 2` gave -0.44 to -0.01 mV at the five corners, so the fault is caught. Before the read cycle changed, with t_sae at 30 ps, it gave -0.04 to 0.001 mV.
