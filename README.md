# samsize

samsize sizes the read and write path of a small 6T SRAM on IHP SG13G2 at 1.2 V and proves the result on a column slice of 8 rows by 4 columns, drawn from sg13_lv_nmos and sg13_lv_pmos devices only. Every device size and sized timing parameter is held in `design/sizes.toml`. Jinja2 templates turn it into SPICE cells and ngspice testbenches, KLayout scripts draw the layouts from the kit's SG13_dev PCells, and the cells are signed off after extraction.

## Fresh machine

```
make demo    # butterfly of the bitcell at tt with the largest square of each lobe, build/demo/butterfly_tt.png
make test    # the project's tests (pytest)
```

`make` builds every netlist, bench and layout into `build/`, and `make signoff` runs the sign-off.

`make guard-ring` runs the project's own layout rule, which checks the closed substrate-tie ring around the sense amplifier's input pair (doc/layout.rst).

`make model` (or `samsize model`) evaluates the hand model at the five corners: read current, bitline and data-line capacitance, the time from WL at 50 % to a 65 mV data-line differential, and the read and write budgets. It writes `build/model/start.toml` with a start size and search bounds for every device of the slice. The comparisons of the model with simulation are in `runs/model.md`.

## Sign-off

The sign-off command is `signoff`, which must be installed on the machine. `signoff run signoff/slice.toml` runs the kit's DRC, Magic and Netgen LVS, parasitic extraction, and the project's benches on the extracted cells at every corner, with the Monte Carlo rows and the planted faults. Only a run whose last line is `SIGNOFF PASS` is signed off. The specification's rows that are not met yet, and the parts not built yet, are listed in `signoff/pending`.

`signoff/slice.limits.toml` is an unchanged copy of the locked specification, refreshed with `make lock`.

## Tools

| tool | use |
|---|---|
| signoff | sign-off: DRC, LVS, extraction, benches, faults |
| ngspice 45 | simulation, with the kit's `.spiceinit` and PDK=ihp-sg13g2 |
| KLayout | layout generators (`klayout -zz -r`) and the kit's DRC deck |
| Magic, Netgen | extraction and LVS, run by signoff |
| IHP SG13G2 PDK | under `PDK_ROOT` (models, PCells, rule decks) |
| Python 3.11 | the `samsize` package: Jinja2, NumPy, SciPy, Matplotlib, pytest |

## Layout of the repository

| path | contents |
|---|---|
| samsize/ | the package and the `samsize` command; samsize.sim runs ngspice with one model load per corner, samsize.model is the hand model |
| templates/cells, templates/benches | Jinja2 templates of the cells and benches |
| layout/ | KLayout generators |
| design/sizes.toml | the signed-off sizes |
| signoff/ | sign-off configuration, locked limits, pending list |
| tests/ | pytest; tests/cases for inputs written here, tests/faults for planted test bugs |
| doc/ | design review table and reference manual |
| runs/ | short reports of runs |
