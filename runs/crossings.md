# Crossings

Each block's shortest bench is run once at the crossings of the specification's ranges (1.08 V to 1.32 V, -40 C to 125 C), outside CI. The study stays open in `signoff/pending` until every block has its section.

## Bitcell

Bench snm, read SNM as mean less 3 sigma over 40 mismatch samples, on the schematic. Each line comes from `signoff sim signoff/slice.toml snm --schematic --corner CORNER --at ...` with the bitcell schematic of commit c60fad6, and the corner and the `--at` values of its first two columns. The butterfly is a DC figure, and runs/bitcell.md shows that the extracted cell gives the same nominal figures. The limit is 120 mV.

| crossing | signoff corner and --at | read SNM (mV) | hold SNM, nominal (mV) |
|---|---|---|---|
| ss, -40 C, 1.2 V | ss_hot, temp=-40 | 253.5 | 516.4 |
| ss, -40 C, 1.08 V | ss_hot, temp=-40, vdd=1.08 | 228.6 | |
| ff, 125 C, 1.08 V | ff_cold, temp=125, vdd=1.08 | 150.2 | 377.8 |
| ss, 125 C, 1.08 V | ss_hot, vdd=1.08 | 191.8 | 423.5 |
| ff, -40 C, 1.32 V | ff_cold, vdd=1.32 | 233.3 | 504.3 |
| sf, 125 C, 1.2 V | sf_cold, temp=125 | 210.2 | 447.6 |
| sf, 125 C, 1.08 V | sf_cold, temp=125, vdd=1.08 | 195.5 | |
| fs, -40 C, 1.2 V | fs_hot, temp=-40 | 215.2 | 477.6 |
| fs, -40 C, 1.08 V | fs_hot, temp=-40, vdd=1.08 | 196.9 | |
| sf, -40 C, 1.08 V | sf_cold, vdd=1.08 | 236.9 | 464.2 |
| fs, 125 C, 1.08 V | fs_hot, vdd=1.08 (row read_snm_low_supply) | 145.0 | 380.8 |

The bitcell meets the row at every crossing. The weakest point is fs at 125 C and 1.08 V, which is kept as the row `read_snm_low_supply` of `signoff/slice.toml` and runs in CI on the extracted cell (144.2 mV there, runs/bitcell.md, whose samples differ slightly from the schematic's). The next is ff at 125 C and 1.08 V (150.2 mV).

The sf line at -40 C and 1.08 V is the read case of design review C2. The write case of C2, at the same point, needs the write bench and is not run yet.
