# Hand model

The hand model gives a first size for every device of the slice and the budgets that the benches are later held to. `samsize model` evaluates it at the five corners of the specification and writes `build/model/start.toml`, which holds the start sizes and the search bounds of every device on the 10 nm grid (20 nm for the input pair, which is drawn in two halves). The bitcell is taken from `design/sizes.toml`. Every other device comes from a start-point rule, iterated with the line capacitances until the sizes stop changing.

Every figure on this page comes from commit b75d381. The commands are given with each table.

## Figures at every corner

`samsize model`:

| corner | read current (uA) | bitline (fF) | data line (fF) | WL 10-90 % (ps) | WL 50 % to 65 mV (ps) | read budget (ps) | access (ps) | write budget (ps) |
|---|---|---|---|---|---|---|---|---|
| tt | 82.4 | 9.87 | 11.13 | 158 | 67.9 | 309 | 229 | 101 |
| ss_hot | 60.7 | 10.59 | 11.60 | 197 | 90.0 | 407 | 307 | 144 |
| ff_cold | 104.1 | 9.20 | 10.74 | 120 | 49.6 | 239 | 178 | 77 |
| sf_cold | 76.0 | 9.86 | 11.07 | 131 | 69.7 | 311 | 245 | 108 |
| fs_hot | 82.3 | 9.92 | 11.28 | 184 | 62.5 | 317 | 224 | 103 |

The read budget is the wordline rise from the driver's input to WL at 50 %, the development from WL at 50 % to a 65 mV data-line differential, the sense delay and the output latch. Access is everything after the wordline rise, which is what the read bench measures. The write budget is the discharge of both lines to half supply through the write driver, the bitline's lag behind the mux, and the cell flip.

| corner | wordline | development | sense | output | discharge | mux lag | flip |
|---|---|---|---|---|---|---|---|
| tt | 80 | 68 | 110 | 51 | 68 | 16 | 16 |
| ss_hot | 100 | 90 | 148 | 69 | 100 | 22 | 23 |
| ff_cold | 61 | 50 | 89 | 40 | 51 | 13 | 13 |
| sf_cold | 67 | 70 | 120 | 55 | 74 | 15 | 19 |
| fs_hot | 92 | 62 | 109 | 53 | 69 | 19 | 15 |

From the worst corner the model sets t_sae to 90 ps, the cycle to 700 ps and the data-line load of the sense-delay bench to 11.7 fF. The mux NMOS rule asks for 0.26 um and is held at its least bound of 0.30 um.

The data line comes out at 11 to 12 fF, not the 20 fF of the plan's trial, because the offset rule draws the input pair at 1.56/0.50 um (0.78 um2) instead of 4.8/0.13 um. The sense and output figures are hand estimates from the tail and drive currents and are compared with the sense-delay and read benches once those exist. They are not compared with a simulation here.

## Start-point rules

| device | rule |
|---|---|
| sense-amplifier input pair | least gate area at which the fitted pair threshold sigma is 8.5 / sqrt 2 mV |
| latch NMOS and PMOS pairs | least gate area at which the pair sigma, referred through an input gain of 1.5, is 4.25 mV |
| tail | a third of the input width |
| precharge pull-up | restores the larger line from VSS to VDD in 250 ps at half its saturated current; the equaliser is half of it |
| mux NMOS and PMOS | on-resistance that gives a 40 ps time constant on the data line |
| write driver | each of the two stacked devices at twice the width that pulls both lines to half supply in 200 ps at half the saturated current |
| output inverter | moves 10 fF by half the supply in 30 ps |
| t_sae | worst-corner development, rounded up to 10 ps |
| cycle | worst-corner read budget plus the 250 ps precharge, rounded up to 100 ps |

Drive currents are taken at their least over the corners, on-resistances and capacitances at their greatest. The bounds of each device are those that the layout generators can draw (`samsize/model/devices.py`), and a rule that asks for more or less is held at the bound and printed.

## Comparisons with simulation

### Read current

`python3 -m samsize.model.current compare` gives the fitted read current against a fresh DC run of the pass-gate and pull-down stack with BL and WL at VDD, at the design sizes. The fit has 324 DC points per corner over the bounds of both devices, run in one ngspice process per corner.

| corner | fitted (uA) | simulated (uA) | difference |
|---|---|---|---|
| tt | 82.39 | 82.61 | -0.26 % |
| ss_hot | 60.66 | 61.02 | -0.59 % |
| ff_cold | 104.12 | 104.11 | 0.00 % |
| sf_cold | 75.98 | 76.06 | -0.11 % |
| fs_hot | 82.32 | 82.68 | -0.43 % |

The test holds the fit to 3 %. The stack with its two widths exchanged gives 76.5 uA at tt, 7.7 % from the fit, so a swapped device is caught as well as a factor of 2.

### Pelgrom coefficients

`python3 -m samsize.model.pelgrom --workers 4 --summary build/record/pelgrom_summary.json`, run from an empty cache. Each point is one ngspice process of 200 device pairs at tt with `mos_tt_mismatch` and its own fixed seed. Every instance draws its own sample. The threshold is taken at a constant current (300 nA W/L for sg13_lv_nmos, 100 nA W/L for sg13_lv_pmos) with the drain at the supply, and the current factor from the peak transconductance at 50 mV drain bias. Both sigmas of a pair are fitted as a^2/(WL) + (s_w/W)^2 + (s_l/L)^2. The length term is needed for the threshold (the fit's chi-square falls from 9.3 to 1.0 for nmos and from 27.9 to 1.4 for pmos), and the width term fits to zero.

| kind | a_vt (mV um) | s_vt_l (mV um) | a_beta (% um) | s_beta_w (% um) | s_beta_l (% um) |
|---|---|---|---|---|---|
| sg13_lv_nmos | 5.231 | 0.435 | 0.536 | 0.700 | 0.221 |
| sg13_lv_pmos | 3.025 | 0.374 | 0.000 | 0.602 | 0.386 |

The fit points are 0.15 x 0.13, 0.60 x 0.13, 8.00 x 0.13, 1.00 x 0.50 and 0.30 x 0.50 um. The check point, 2.00 x 0.26 um (a latch device), was chosen before any result was seen and is not used in the fit.

| comparison | fit | reference | difference | goal |
|---|---|---|---|---|
| nmos pair threshold sigma at 2.00 x 0.26 um | 7.445 mV | 7.415 mV (200 pairs) | +0.4 % | 15 %, met |
| pmos pair threshold sigma at 2.00 x 0.26 um | 4.434 mV | 4.644 mV (200 pairs) | -4.5 % | 15 %, met |
| nmos pair current-factor sigma at 2.00 x 0.26 um | 1.182 % | 1.282 % | -7.8 % | 15 %, met |
| pmos pair current-factor sigma at 2.00 x 0.26 um | 1.516 % | 1.289 % | +17.6 % | 15 %, missed |
| nmos single-device a_vt (pair over sqrt 2) | 3.699 mV um | 3.9 mV um (kit) | -5.2 % | 20 %, met |
| pmos single-device a_vt (pair over sqrt 2) | 2.139 mV um | 2.2 mV um (kit) | -2.8 % | 20 %, met |

The pmos current-factor miss is kept as a listed miss in `tests/test_pelgrom.py`. The kit's current factor of a pmos depends on its length through a slope that is about 1.6 times steeper at 0.13 um than at 0.26 um, so a single 1/L term set by the short points overestimates the longer ones. The start-point rules use the threshold terms only.

### Bitline capacitance against extraction

`signoff extract signoff/slice.toml bitcell_2x2 --to build/record/extracted`, then `python3 -m samsize.model.capacitance compare tests/cases/slice_sizes.toml build/record/extracted/bitcell_2x2.spice --corner tt`. The extracted tile (capacitance only) is simulated with every wordline low and the bitlines at VDD, its node capacitance is measured by a small AC current, and the two rows of the tile are scaled to eight. The model's part is the eight pass-gate drains and eight cells of Metal2 wire, from the kit's operating-point capacitances and the layer capacitances of the kit's Magic technology file.

| bitline | model (fF) | extracted (fF) | difference | goal |
|---|---|---|---|---|
| BL0, at the tile's edge | 6.083 | 5.987 | +1.6 % | 20 %, met |
| BLB0, beside the next column's BLB1 | 7.835 | 7.037 | +11.3 % | 20 %, met |

Magic writes the extracted devices with the kit's post-layout overlap, which is 9 nm shorter, so each pass-gate drain is 0.228 fF extracted against 0.259 fF in the model. On BLB0 the model's sidewall to the neighbouring bitline is added to a fringe that the neighbour partly shields. The data-line budget can only be compared once the slice is drawn. Until then its wire is an estimate (Metal3, 20.7 um, 0.5 um from DLB).

### Data-line differential against the transient

`python3 -m samsize.model.checks` runs the swing bench at the model's own start point. The bench holds 8 bitcells on one bitline pair (the read cell holding 0, the other seven holding 1), one mux leg, the wordline driver of the reference macro (4.0/0.13 PMOS over 2.0/0.13 NMOS) loaded by the other 126 pass gates and 30 fF of wire, and a capacitor on each line that brings the bench's own AC measurement of the line to the model's budget. The two capacitance rows therefore agree by construction. The model takes its read current, current against wordline voltage, driver current, gate capacitances and mux resistance from its own fits and unit benches, not from this bench.

| corner | figure | model | transient | model / transient |
|---|---|---|---|---|
| tt | wordline 10-90 % (ps) | 157.9 | 152.0 | 1.039 |
| tt | differential 60 ps after WL at 50 % (mV) | 50.3 | 47.4 | 1.061 |
| tt | differential 100 ps after WL at 50 % (mV) | 141.7 | 130.4 | 1.087 |
| tt | differential 150 ps after WL at 50 % (mV) | 296.4 | 260.9 | 1.136 |
| tt | WL 50 % to 65 mV (ps) | 67.9 | 70.1 | 0.969 |
| ss_hot | wordline 10-90 % (ps) | 196.7 | 194.0 | 1.014 |
| ss_hot | differential 60 ps after WL at 50 % (mV) | 28.7 | 27.0 | 1.063 |
| ss_hot | differential 100 ps after WL at 50 % (mV) | 80.5 | 74.7 | 1.078 |
| ss_hot | differential 150 ps after WL at 50 % (mV) | 176.1 | 160.1 | 1.100 |
| ss_hot | WL 50 % to 65 mV (ps) | 90.0 | 93.2 | 0.965 |

Every row is within the 20 % goal, and `tests/test_hand.py` holds them there. Without the mux resistance the model would give about 1.6 times the differential at 60 ps, and the plan's first budget (61 uA into 12 fF with no wordline ramp) about 10 times. The model runs 4 to 14 % high at later times because it leaves out the wordline's coupling into BL through the accessed pass gate and takes the current's fall with bitline drop from one bias point. The bench holds COL high throughout and has no precharge devices, whose share is inside its line capacitors.

## Against the slice's read and write benches

`python3 -m samsize.model.checks --slice` runs the slice's read and write benches at tt and ss_hot on the schematic, at the sizes of `design/sizes.toml` (t_sae 180 ps), and sets the model beside them. The model's differential is taken at the time from WL at 50 % to SAE at 50 % that the read bench itself measured, and its access is that time plus its sense and output budgets. The run was made on the working tree of the commit that adds this section.

| corner | figure | model | bench | model / bench | goal |
|---|---|---|---|---|---|
| tt | differential 103 ps after WL at 50 % (mV) | 128.5 | 209.8 | 0.612 | 20 %, missed |
| tt | access, WL at 50 % to DOUT (ps) | 300.6 | 468.8 | 0.641 | 20 %, missed |
| tt | write, WL at 50 % to the cell's crossing (ps) | 110.4 | 178.3 | 0.619 | 20 %, missed |
| ss_hot | differential 80 ps after WL at 50 % (mV) | 44.0 | 82.8 | 0.532 | 20 %, missed |
| ss_hot | access, WL at 50 % to DOUT (ps) | 341.2 | 553.9 | 0.616 | 20 %, missed |
| ss_hot | write, WL at 50 % to the cell's crossing (ps) | 157.5 | 217.4 | 0.725 | 20 %, missed |

All six comparisons miss and are listed misses. Each is within a factor of 2 of its bench, but none within 20 %. The model is optimistic on both timing budgets and pessimistic on the differential.

- The differential is within 14 % of the swing bench (above), whose lines carry the model's own capacitance budgets, but only 53 to 61 % of the read bench's. The read bench's lines start from the write and precharge of the cycles before, and the sense amplifier's input stage begins to turn on while SAE rises. Which of these makes the difference was not traced.
- The access budget's sense and output parts (197 ps at tt) are about half of what the slice shows after SAE (366 ps at tt). The sense amplifier's own bench gives 373 to 484 ps on its schematic (runs/sense_amp.md), so the budget's one-stage charge estimates of the latch and of the four gates after it are too fast by about a factor of 2.
- The write budget leaves out the wordline's rise while the cell is already being written and the cell's slow final approach to the crossing.
