# Bitcell tile and sense amplifier at the bounds

Each point below was drawn from its own sizes file by the generators and judged by signoff's DRC and LVS, with the configuration `signoff/bounds.toml` (the bitcell, the 2x2 tile and the sense amplifier, read from `build/area/POINT`). For every point:

```
make layouts netlists BUILD=build/area/POINT SIZES=SIZES
signoff run signoff/bounds.toml -D point=POINT -j 2 --only drc,lvs
```

Every point of the final code, listed below, ended `SIGNOFF PARTIAL` with drc (3 of 3 cells) and lvs (6 of 6 items) passing.

## Bitcell

| point | sizes | pull-down W / L (um) | pass gate W / L (um) | pull-up W / L (um) | bitcell (um) | 2x2 tile (um) | DRC and LVS |
|---|---|---|---|---|---|---|---|
| design | design/sizes.toml | 0.60 / 0.13 | 0.30 / 0.13 | 0.15 / 0.13 | 2.680 x 3.670 | 5.360 x 7.340 | clean |
| between | tests/cases/bitcell_between.toml | 0.55 / 0.16 | 0.40 / 0.15 | 0.22 / 0.17 | 2.740 x 3.670 | 5.480 x 7.340 | clean |
| greatest of the search | tests/cases/bitcell_upper.toml | 0.80 / 0.20 | 0.50 / 0.20 | 0.30 / 0.20 | 2.820 x 4.030 | 5.640 x 8.060 | clean |
| least drawable | | 0.15 / 0.13 | 0.15 / 0.13 | 0.15 / 0.13 | 2.740 x 3.430 | 5.480 x 6.860 | clean |
| greatest drawable | | 2.00 / 0.50 | 2.00 / 0.50 | 1.00 / 0.50 | 6.420 x 6.230 | 12.840 x 12.460 | clean |

The drawable box (pull-down and pass gate 0.15 to 2.00 um wide, pull-up 0.15 to 1.00 um, every length 0.13 to 0.50 um) was checked at all 64 of its corners and at 40 points drawn uniformly on the 10 nm grid inside it (Python's `random.Random(1)`), the other sizes at the design's, by `PYTHONPATH=. python3 runs/bounds_points.py bitcell` on commit e108d61. The script builds and judges each point with the two commands above. All 104 were clean. Their bitcells measured 2.620 to 6.480 um wide and 3.370 to 6.290 um high.

At the design sizes the three GDS files are unchanged. `strmxor` against the files drawn before the change (kept in `build/area/baseline/gds`) printed "No differences found" for bitcell, bitcell_2x2 and sense_amp, and `strmcmp` found them identical.

The tile covers the edges that mirror about the VDD rail and between columns, but not two cells that abut at their lower edge. `runs/bitcell_4x4.py` places four tiles in a 4 by 4 array, so that every row and column is mirrored and rows 1 and 2 abut at their lower edges. `PYTHONPATH=. python3 runs/bounds_points.py array` on commit e108d61 draws it at the design, between and greatest-of-the-search points, at the 64 corners of the drawable box and at the first 10 of its random points above, and judges each array with signoff's DRC alone (`--only drc`, from a configuration that the script writes in build/area, since the array has no schematic). All 77 were clean.

### Before the change

The generator at commit d97af2d, at the greatest sizes of the search, drew a 2.760 x 4.030 um bitcell that failed.

| cell | rule | count |
|---|---|---|
| bitcell | pSD.b (implant notch between the two pull-ups, 0.02 um wide) | 1 |
| bitcell_2x2 | pSD.b | 4 |
| bitcell_2x2 | Act.b (pass gates of neighbouring columns 0.16 um apart) | 2 |
| bitcell_2x2 | M1.b | 4 |

The pass gate at 0.50 um alone was clean, but a 0.30 um pull-up shifts the PCell's gate 30 nm to the left and takes the pass gate's margin with it. While the box was swept, two more faults were found and repaired before the runs above. A pull-down longer than the pull-up (0.30 um against 0.13 um) failed Gat.d, because the wide gate poly ended 0.055 um below the pull-up's active. A 3.480 um wide cell failed Cnt.c, because the n-well tie's contact row was spread to 0.06 um from the tie's end.

## Sense amplifier

The other sizes were the design's. The box reached from the kit's least width (0.15 um, 0.30 um for the two-half input pair) to twice each search bound's greatest width, with lengths of 0.13 to 1.00 um.

| point | widths | lengths (um) | sense_amp (um) | DRC and LVS |
|---|---|---|---|---|
| design | design | design | 23.530 x 16.020 | clean |
| least of the search | least of the search | least of the search | 23.250 x 8.820 | clean |
| greatest of the search | greatest of the search | greatest of the search | 25.410 x 23.810 | clean |
| search, wide and short | greatest of the search | least of the search | 23.040 x 23.370 | clean |
| search, narrow and long | least of the search | greatest of the search | 25.620 x 9.260 | clean |
| kit least | 0.15 (input 0.30) | 0.13 | 23.460 x 8.550 | clean |
| kit least, long | 0.15 (input 0.30) | 1.00 | 38.200 x 8.550 | clean |
| box greatest, short | twice the search's greatest | 0.13 | 23.040 x 39.370 | clean |
| box greatest | twice the search's greatest | 1.00 | 37.060 x 39.370 | clean |
| alternating, two points | least and greatest by turns, device by device | the other end | 28.900 x 39.370 and 32.340 x 39.370 | clean |

No size in the box failed, so the box is the drawable range, and nothing past it was checked. The generator's bounds were later clipped to the kit's greatest width of one piece, 10 um (`nmos_maxW` and `pmos_maxW` of the kit's sg13g2_tech.json), so the box's widths above 10 um per piece are refused by the sizes file's check although they drew clean here.

30 more points were drawn uniformly inside the clipped box (`random.Random(2)`, widths on the grid of their pieces) by `PYTHONPATH=. python3 runs/bounds_points.py sense_amp` on commit e108d61. All were clean, from 26.410 to 31.600 um wide and 14.780 to 26.370 um high.

## Slice area

From `slice_area_um2` in layout/area.py, in um2. The search's least and greatest put every device of the slice at that end of its bounds.

| sizes | bitcell array | sense amplifier | precharge (estimated) | column mux (estimated) | write driver (estimated) | total |
|---|---|---|---|---|---|---|
| design | 314.74 | 376.95 | 41.00 | 65.61 | 16.40 | 814.70 |
| bitcell at the greatest of the search | 363.67 | 376.95 | 43.15 | 69.03 | 17.26 | 870.06 |
| least of the search | 294.16 | 205.06 | 41.00 | 65.61 | 16.40 | 622.23 |
| greatest of the search | 363.67 | 605.01 | 57.53 | 92.04 | 34.52 | 1152.77 |
