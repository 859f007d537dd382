# Bitcell

The bitcell keeps the plan's start sizes: pull-down 0.60/0.13 um, pass gate 0.30/0.13 um and pull-up 0.15/0.13 um. The read SNM row holds at every corner with 37 mV to spare at fs_hot, and the layout is DRC and LVS clean at these sizes, so no change was needed.

The figures below come from `signoff run signoff/slice.toml` on commit c60fad6 (verdict SIGNOFF OPEN, with drc, lvs, pex, lock and faults passing). The read SNM runs on the netlist extracted from the layout with capacitance only. A DC butterfly is not changed by capacitance, so the nominal extracted figures equal the schematic ones of `signoff sim signoff/slice.toml snm --schematic`, which gave 256.00 mV at tt and 194.13 mV at fs_hot.

## Layout

| cell | size (um) | area (um2) | devices | extracted wiring (fF) |
|---|---|---|---|---|
| bitcell | 2.680 x 4.190 | 11.23 | 6 | 3.21 |
| bitcell_2x2 | 5.360 x 8.380 | 44.92 | 24 | 12.84 |

The wordline is one poly line across the cell with a contacted Metal1 pad in the middle. BL and BLB run on Metal2. VSS and VDD are Metal1 rails at the bottom and top edges, each over its own tie (substrate tie under VSS, n-well tie under VDD), so a lone cell is clean on LU.a and LU.b. The tile mirrors the cell about the shared VDD rail between its rows and about the common edge between its columns, and joins the two VSS rails with a Metal3 strap in each column.

The cell is large for a 6T cell because no diffusion is shared between devices and every cell carries both ties. Sharing the ground and supply diffusions with the mirrored neighbours is the next step towards a smaller slice.

## Read SNM after extraction

Mean less 3 sigma over 40 mismatch samples at each corner. Hold SNM is the nominal figure (stretch row).

| corner | read SNM nominal (mV) | mean (mV) | sigma (mV) | mean less 3 sigma (mV) | least sample (mV) | hold SNM (mV) |
|---|---|---|---|---|---|---|
| tt | 256.0 | 246.3 | 9.11 | 219.0 | 223.1 | 472.0 |
| ss_hot | 245.5 | 235.9 | 8.91 | 209.2 | 214.1 | 458.4 |
| ff_cold | 259.2 | 249.4 | 9.46 | 221.0 | 225.3 | 472.0 |
| sf_cold | 296.0 | 285.9 | 9.14 | 258.5 | 261.2 | 502.9 |
| fs_hot | 194.1 | 185.0 | 9.36 | 156.9 | 163.2 | 413.6 |
| fs_hot at 1.08 V | | 172.5 | 9.28 | 144.6 | 149.7 | |

The limit is 120 mV. The last line is the project's own row `read_snm_low_supply` (fs at 125 C and 1.08 V), added for the worst read crossing of the supply range.

## Planted fault bitcell_beta_one

The patch sets the pull-down width to 0.30 um, equal to the pass gate. signoff rebuilt the copy with `make` (layout and netlists from the patched sizes, DRC and LVS clean) and ran the read SNM row on its extraction. It is caught at fs_hot only.

| corner | mean (mV) | sigma (mV) | mean less 3 sigma (mV) | margin to 120 mV |
|---|---|---|---|---|
| tt | 200.6 | 11.87 | 165.0 | 45.0 above |
| ss_hot | 188.1 | 11.67 | 153.1 | 33.1 above |
| ff_cold | 204.9 | 12.25 | 168.1 | 48.1 above |
| sf_cold | 246.3 | 11.78 | 210.9 | 90.9 above |
| fs_hot | 135.1 | 12.18 | 98.5 | 21.5 below |

The catch rests on the fs_hot corner alone, with 21.5 mV to spare. A stronger pull-up chosen later by the optimiser would lower the clean and the faulty figure together, so the margin is to be read again with every change of the cell.

## Second method

The largest square is found by Seevinck's rotated-axis method in `samsize.measure.butterfly`. `samsize.measure.butterfly_direct` finds the same squares without rotation, by root finding for the square's side from each point of one curve to the other curve. The two were compared on the curves kept in tests/cases (written by the snm bench at tt, and by signoff's first mismatch sample at fs_hot and 1.08 V).

| curves | lobe | rotated axis (mV) | direct (mV) |
|---|---|---|---|
| tt nominal, read | Q low / QB low | 256.003 / 256.003 | 256.003 / 256.003 |
| tt nominal, hold | Q low / QB low | 471.970 / 471.970 | 471.970 / 471.970 |
| fs_hot 1.08 V sample 1, read | Q low / QB low | 176.865 / 203.064 | 176.859 / 203.055 |

They agree within 0.01 mV, well inside the 5 mV asked of the comparison, and `tests/test_measure.py` holds them to 5 mV. Both methods were also checked against squares known by hand (ideal step inverters with trip points at 0.5 and 0.6 of the supply, giving 0.5 and 0.4).
