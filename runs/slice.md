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

Every bench edge derives from `[timing]` of the sizes file (cycle 3000 ps, t_sae 180 ps) through `samsize/stimulus.py`. PRE_N is low for the first quarter of each cycle. WE and DIN are set when it rises, WL and COL rise 50 ps later, and SAE rises t_sae after the wordline's source edge. WL and COL fall at 85 % of the cycle, so COL is low between accesses (design review C1). Every input is driven through two inverters of kit devices, and each wordline through a buffer and the macro's wordline driver (4.0/0.13 PMOS, 2.0/0.13 NMOS) loaded by the other 60 columns of the row and their share of 30 fF of wire. DOUT carries 10 fF.

The wordline reaches half supply 100 to 140 ps after its source edge under that load, so SAE fires 80 to 130 ps after WL at 50 %. With t_sae at 100 ps, the hand model's first value, the differential at ss_hot was 2.3 mV. The read bench gave 35.3, 73.5 and 125.0 mV at ss_hot with t_sae of 150, 175 and 200 ps, and 180 ps was taken for the 65 mV target with a little margin.

## Figures on the schematic

From `signoff run signoff/slice.toml` on the commit that adds this report, with the rows held on the schematic because the slice has no layout:

| row | limit | least | greatest | worst corner |
|---|---|---|---|---|
| read_access (ps) | at most 1200 | 412.0 | 553.9 | ss_hot |
| write_time (ps) | at most 400 | 153.4 | 217.4 | ss_hot |
| bl_diff_at_sae (mV) | at least 50 | 82.8 | 386.8 | ss_hot |
| pattern (words) | at least 32 | 32 | 32 | every corner |
| read_energy (fJ, stretch) | | 205.5 | 213.8 | |
| leakage (nW, stretch) | | 0.82 | 127.1 | fs_hot |
| write_margin (mV, stretch) | | 304.6 | 465.7 | |

The read bench reads a cell of row 5 in column 2 both ways. Each timed read follows a write of the opposite value to another cell of the same column, so the data lines start from the old value and their precharge is exercised (design review R1). Each timed read reads the value opposite to the one DOUT holds, and each timed edge checks its starting level first.

The pattern bench writes all 32 words as a checkerboard and reads them back column by column in another order. It holds each column select from its access through the next cycle's precharge and write set-up, until the next access edge, which is how an ungated decoder would drive it (design review C1). Every corner reads back 32 of 32 words. In the held stretch the old column's bitline is pulled to between 0.76 V (ff_cold) and 0.97 V (ss_hot), and the cell written last never loses more than 6 mV. This overlap lasts only the 50 ps between the set-up and the access edge, so it is a mild form of the review's case.

Leakage is 127 nW at fs_hot and under 11 nW elsewhere. The fast NMOS of the 32 bitcells dominate it at 125 C.

## Planted fault

`sae_150ps_early` sets t_sae to 30 ps, so SAE reaches half supply before the wordline does. The bl_diff_at_sae row is judged in the faulty run, not voided: on the schematic it gives -0.04 to 0.001 mV at the five corners, and the fault is caught.
