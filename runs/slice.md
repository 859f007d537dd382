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

Every bench edge derives from `[timing]` of the sizes file (cycle 2000 ps, t_sae 180 ps) through `samsize/stimulus.py`. PRE_N is low for the first quarter of each cycle. WE and DIN are set when it rises, WL and COL rise 50 ps later, and SAE rises t_sae after the wordline's source edge. WL and COL fall at 85 % of the cycle, so COL is low between accesses (design review C1). Every input is driven through two inverters of kit devices, and each wordline through a buffer and the macro's wordline driver (4.0/0.13 PMOS, 2.0/0.13 NMOS) loaded by the other 60 columns of the row and their share of 30 fF of wire. DOUT carries 10 fF.

The wordline reaches half supply 100 to 140 ps after its source edge under that load, so SAE fires 80 to 130 ps after WL at 50 %. With t_sae at 100 ps, the hand model's first value, the differential at ss_hot was 2.3 mV. The read bench gave 35.3, 73.5 and 125.0 mV at ss_hot with t_sae of 150, 175 and 200 ps, and 180 ps was taken for the 65 mV target with a little margin.

### The cycle

The cycle was 3000 ps, set for the signed-off amplifier, whose sense delay after extraction is up to 917 ps. Every timed slice bench runs a fixed number of cycles, so its length scales with the cycle (design review A3). The cycle is now 2000 ps, set for the amplifier study's chosen candidate (runs/sense_amp.md), whose slice read takes at most 386.8 ps from WL to DOUT on the schematic (below). At 2000 ps PRE_N is low for 500 ps, WL and COL are high from 550 to 1700 ps, and SAE's source edge comes at 730 ps, so the read is sampled at the next cycle's start 1270 ps after it, more than the signed-off cell's 917 ps after extraction.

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

From `signoff sim signoff/slice.toml read write pattern` at the 2000 ps cycle (above) and the leakage bench's operating point (below), with the rows held on the schematic because the slice has no layout. The write margin is from `signoff sim signoff/slice.toml write_trip --schematic` on commit e108d61; its bench holds the bitline at DC and does not depend on the cycle.

| row | limit | least | greatest | worst corner |
|---|---|---|---|---|
| read_access (ps) | at most 1200 | 412.0 | 553.7 | ss_hot |
| write_time (ps) | at most 400 | 153.3 | 217.6 | ss_hot |
| bl_diff_at_sae (mV) | at least 50 | 82.5 | 386.8 | ss_hot |
| pattern (words) | at least 32 | 32 | 32 | every corner |
| read_energy (fJ, stretch) | | 204.8 | 211.1 | |
| leakage (nW, stretch) | | 0.79 | 125.8 | fs_hot |
| write_margin (mV, stretch) | | 304.6 | 465.7 | |

The read bench reads a cell of row 5 in column 2 both ways. Each timed read follows a write of the opposite value to another cell of the same column, so the data lines start from the old value and their precharge is exercised (design review R1). Each timed read reads the value opposite to the one DOUT holds, and each timed edge checks its starting level first.

The pattern bench writes all 32 words as a checkerboard and reads them back column by column in another order. It holds each column select from its access through the next cycle's precharge and write set-up, until the next access edge, which is how an ungated decoder would drive it (design review C1). Every corner reads back 32 of 32 words. In the held stretch the old column's bitline is pulled to between 0.76 V (ff_cold) and 0.97 V (ss_hot), and the cell written last never loses more than 6 mV. This overlap lasts only the 50 ps between the set-up and the access edge, so it is a mild form of the review's case.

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

## With the candidate amplifier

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

`sae_150ps_early` sets t_sae to 30 ps, so SAE reaches half supply before the wordline does. The bl_diff_at_sae row is judged in the faulty run, not voided: on the schematic it gives -0.04 to 0.001 mV at the five corners, and the fault is caught.
