# Bitcell

The bitcell keeps the plan's start sizes: pull-down 0.60/0.13 um, pass gate 0.30/0.13 um and pull-up 0.15/0.13 um. The read SNM row holds at every corner with 36 mV to spare at fs_hot, and the layout is DRC and LVS clean at these sizes, so no change was needed.

Every cell is now signed off on a netlist extracted with resistance and capacitance (`parasitics = "rc"` in signoff/slice.toml). The read SNM table below comes from `signoff run signoff/slice.toml` on the working tree of the commit that made that change (verdict SIGNOFF OPEN, with drc, lvs, pex and lock passing). The earlier table, from commit 2063c96 with capacitance only, is kept after it.

## Layout

| cell | size (um) | area (um2) | devices | extracted wiring (fF) |
|---|---|---|---|---|
| bitcell | 2.680 x 3.670 | 9.84 | 6 | 3.21 |
| bitcell_2x2 | 5.360 x 7.340 | 39.34 | 24 | 12.36 |

The wordline is a poly line across the cell under a Metal3 strap of the full cell width, so abutted cells join in metal. The two meet through one stacked column at the centre of the cell (contact, Metal1, Via1, Metal2 landing, Via2). BL and BLB run on Metal2. The substrate tie is an abutted P+ diffusion between the two pull-down sources, and VSS is a Metal3 rail over it, fed by the same kind of stacked column. VDD is a Metal1 rail at the top edge over the n-well tie. A lone cell thus carries both ties and is clean on LU.a and LU.b. The tile mirrors the cell about the shared VDD rail between its rows and about the common edge between its columns, and joins the two VSS rails with a Metal4 strap in each column.

The first drawing (commit c60fad6) had a poly-only wordline and a separate substrate tie row, and measured 2.680 x 4.190 um (11.23 um2). The width is still set by the two pull-down source contacts and the tie between them. The n-well tie row stays at the top because the kit's pmos PCell draws its P+ implant 180 nm beyond the active area, which leaves no room for a tie abutted to the pull-up sources. Every transistor stays a kit PCell, so the cell can shrink only by arrangement: narrower PCell parameters where the rows allow, shared contacts between neighbouring devices, and ties moved to where the implant leaves room, such as a tie shared with the mirrored row above.

## Read SNM after R and C extraction

Mean less 3 sigma over 40 mismatch samples at each corner. Hold SNM is the nominal figure (stretch row).

| corner | read SNM nominal (mV) | mean (mV) | sigma (mV) | mean less 3 sigma (mV) | least sample (mV) | hold SNM (mV) |
|---|---|---|---|---|---|---|
| tt | 257.3 | 249.4 | 10.18 | 218.9 | 221.6 | 473.9 |
| ss_hot | 246.4 | 238.5 | 9.98 | 208.6 | 212.3 | 459.8 |
| ff_cold | 260.9 | 253.0 | 10.49 | 221.6 | 223.4 | 474.3 |
| sf_cold | 297.4 | 289.0 | 10.24 | 258.2 | 262.2 | 504.5 |
| fs_hot | 195.2 | 187.8 | 10.21 | 157.2 | 159.4 | 415.3 |
| fs_hot at 1.08 V | | 175.1 | 10.07 | 144.9 | 146.9 | |

Every corner is 1.0 to 1.7 mV above the capacitance-only run. A DC butterfly does not see capacitance, but it does see the extracted series resistance of the contacts and diffusions, which weakens the pass gate a little against the pull-down and so raises the read SNM. The mismatch samples are drawn on a different netlist, which moves each sample by about 1 mV as well.

## Read SNM after extraction with capacitance only (earlier run)

From commit 2063c96, before the change to R and C extraction. A DC butterfly is not changed by capacitance, so the nominal extracted figures equal the schematic ones of `signoff sim signoff/slice.toml snm --schematic`, which gave 256.00 mV at tt and 194.13 mV at fs_hot.

| corner | read SNM nominal (mV) | mean (mV) | sigma (mV) | mean less 3 sigma (mV) | least sample (mV) | hold SNM (mV) |
|---|---|---|---|---|---|---|
| tt | 256.0 | 248.2 | 10.14 | 217.7 | 220.4 | 472.0 |
| ss_hot | 245.5 | 237.7 | 9.95 | 207.8 | 211.4 | 458.4 |
| ff_cold | 259.2 | 251.4 | 10.45 | 220.0 | 221.8 | 472.0 |
| sf_cold | 296.0 | 287.7 | 10.22 | 257.0 | 261.0 | 502.9 |
| fs_hot | 194.1 | 186.8 | 10.16 | 156.3 | 158.6 | 413.6 |
| fs_hot at 1.08 V | | 174.4 | 10.04 | 144.2 | 146.3 | |

The limit is 120 mV. The last line is the project's own row `read_snm_low_supply` (fs at 125 C and 1.08 V), added for the worst read crossing of the supply range.

## Planted fault bitcell_beta_one

The patch sets the pull-down width to 0.30 um, equal to the pass gate. signoff rebuilt the copy with `make` (layout and netlists from the patched sizes, DRC and LVS clean) and ran the read SNM row on its extraction. It is caught at fs_hot only.

| corner | mean (mV) | sigma (mV) | mean less 3 sigma (mV) | margin to 120 mV |
|---|---|---|---|---|
| tt | 202.7 | 10.90 | 170.0 | 50.0 above |
| ss_hot | 189.9 | 10.88 | 157.3 | 37.3 above |
| ff_cold | 207.1 | 11.08 | 173.9 | 53.9 above |
| sf_cold | 248.2 | 10.71 | 216.1 | 96.1 above |
| fs_hot | 137.2 | 11.20 | 103.6 | 16.4 below |

The catch rests on the fs_hot corner alone, with 16.4 mV to spare. A stronger pull-up chosen later by the optimiser would lower the clean and the faulty figure together, so the margin is to be read again with every change of the cell.

## Second method

The largest square is found by Seevinck's rotated-axis method in `samsize.measure.butterfly`. `samsize.measure.butterfly_direct` finds the same squares without rotation, by root finding for the square's side from each point of one curve to the other curve. The two were compared on the curves kept in tests/cases (written by the snm bench at tt, and by signoff's first mismatch sample at fs_hot and 1.08 V).

| curves | lobe | rotated axis (mV) | direct (mV) |
|---|---|---|---|
| tt nominal, read | Q low / QB low | 256.003 / 256.003 | 256.003 / 256.003 |
| tt nominal, hold | Q low / QB low | 471.970 / 471.970 | 471.970 / 471.970 |
| fs_hot 1.08 V sample 1, read | Q low / QB low | 176.865 / 203.064 | 176.859 / 203.055 |

They agree within 0.01 mV, well inside the 5 mV asked of the comparison, and `tests/test_measure.py` holds them to 5 mV. Both methods were also checked against squares known by hand (ideal step inverters with trip points at 0.5 and 0.6 of the supply, giving 0.5 and 0.4).
