# samsize

samsize sizes the read and write path of a small 6T SRAM on IHP SG13G2 at 1.2 V and proves the result on a column slice of 8 rows by 4 columns, drawn from sg13_lv_nmos and sg13_lv_pmos devices only. Every device size and sized timing parameter is held in `design/sizes.toml`. Jinja2 templates turn it into SPICE cells and ngspice testbenches, KLayout scripts draw the layouts from the kit's SG13_dev PCells, and the cells are signed off after extraction.

`design/sizes.toml` holds the current design. No optimiser run has produced it yet: its `source` line names where each group of sizes came from, and it will name the study and trial once an optimised candidate is adopted.

The `samsize` command works on the project that holds the current directory (the folder with `design/`, `signoff/`, `templates/` and `tests/cases/`), or on the one given with `--root DIR`. It never reads the project from the place where the package is installed.

## Fresh machine

The tools listed under Tools must be on the machine (ngspice, KLayout and the kit under `PDK_ROOT`). The package and its Python dependencies are installed once into a virtual environment, as an editable install, so that the `samsize` command always runs the code of the checkout. The first install downloads the dependencies from the Python package index (PyPI), so it needs access to it.

```
python3 -m venv ~/.venvs/samsize      # once
. ~/.venvs/samsize/bin/activate       # in every new shell
pip install -e .                      # in the checkout; the first install needs PyPI
make demo    # hand model, a two-trial search at tt, the butterfly and a re-run, in build/demo
make test    # the project's tests (pytest)
```

The environment is placed outside the checkout, because the tests copy every untracked file of the checkout into their clones. `make demo` uses the first `python3` on `PATH`, which is the environment's once it is activated, and installs nothing. It stops at once, naming this section, when that `python3` lacks the project's packages. `make test`, `make model` and `make optimise` run the same editable install once per build folder.

`make demo` runs the main job on its embedded default. It evaluates the hand model, runs a search of two trials at tt (the hand model's start point and the signed-off sizes), plots the butterfly of the best trial's bitcell with the largest square of each lobe, and re-runs the best trial from fresh netlists at tt. Its last line names the binding rows that the re-run met and those it missed, and the report that lists the missed ones with their values (`build/demo/rerun-demo.md`). A missed row does not fail `make demo`. On a fresh clone of commit 510ae84, with an empty home folder and limited to two cores with `taskset -c 6,7`, the first four steps above took 7 min 51 s, the install included, and the re-run met 8 of the 9 binding rows and missed sense_delay.

`make` builds every netlist, bench and layout into `build/`, and `make signoff` runs the sign-off.

`make guard-ring` runs the project's own layout rule, which checks the closed substrate-tie ring around the sense amplifier's input pair (doc/layout.rst). On another layout it is run as `python3 -m layout.rules.guard_ring LAYOUT.gds`.

`make model` (or `samsize model`) evaluates the hand model at the five corners: read current, bitline and data-line capacitance, the time from WL at 50 % to a 65 mV data-line differential, and the read and write budgets. It writes `build/model/start.toml` with a start size and search bounds for every device of the slice. The comparisons of the model with simulation are in `runs/model.md`.

## Optimiser

`samsize optimise --trials N --seed S --name NAME` runs an Optuna study over every device size of the slice and t_sae, with the bounds and start point of `build/model/start.toml`, clipped to what the layout generators can draw. The objective is the worst-corner read access on the schematic, and the constraints are the internal targets of `design/optimise.toml` and the slice area budget. Candidates are simulated in batches at the five corners, one ngspice process per bench and corner. The study is kept in `build/optimise/NAME/study.db`, and `--resume` continues an interrupted one. `--random` also runs Optuna's random sampler for the same trials and seed. The report goes to `build/reports/optimise-NAME.md` with a plot of access against area, and the best trial's sizes to `build/optimise/NAME/best.toml`. Reports are written into `runs/` only when asked with `--runs runs`, so a trial run never overwrites a committed report.

`make optimise` runs the default study (20 trials in two batches, with the random sampler beside it).

To size to other targets, copy `design/optimise.toml`, change its `[targets]` (offset estimate, read SNM, bitline differential, sense delay, write time), its area budget or its counts, and pass the copy with `--config FILE`. The bounds and start point come from `samsize model`, and the cycle time and data-line load of every candidate from the sizes file given with `--sizes`.

`samsize rerun SIZES --name NAME` renders fresh netlists from a sizes file and runs every binding row of the specification at the five corners in fresh processes, with 40 mismatch samples where the row asks for them. It prints a line as each bench and corner finishes and ends with one line of the binding rows met and missed. Its table goes to `build/reports/rerun-NAME.md`, or to `runs/` with `--runs runs`. A `best.json` of a study whose every trial was broken is refused with the study's reason.

## Command line

| command | function |
|---|---|
| `samsize render` | cells and benches into `build/`; `--vectors FILE` renders the pattern bench from one's own vector file |
| `samsize model` | the hand model at the five corners and `build/model/start.toml` |
| `samsize optimise` | the Optuna search |
| `samsize rerun` | every binding row of a sizes file from fresh netlists |
| `samsize demo` | the butterfly of the bitcell at one corner |

The sense amplifier's candidate topologies live beside the signed-off cell as their own templates (`templates/cells/sense_amp_*.spice.j2`) with their sizes in `design/candidates/`. `python3 -m samsize.model.amplifier` measures every candidate at the five corners on the schematic (sense delay plain and with the drawn cell's wiring, kickback, offset estimate and its input share, a Monte Carlo at the worst corner, area), and runs/sense_amp.md holds the study. With `--every-corner` it runs the Monte Carlo and both nominal thresholds at every corner, with `--hand-check` it sets the intermediate pair's referral factor beside its hand value, and with `--slice` it runs the slice's read, write, pattern and leakage benches with the candidate in place of the signed-off amplifier and the hand model's read budget beside them (runs/slice.md). `python3 -m samsize.model.swing_offset` runs the swing-against-offset study on the slice with a candidate: the data-line differential at SAE against t_sae at every corner, and each mismatch sample's least differential that reads correctly both ways against the offset bench on the same draws (runs/swing_offset.md).

`samsize -h` and `samsize COMMAND -h` describe every option. Runs use as many ngspice processes at once as the cores that the process may use (`taskset` limits them), or `--workers N`, one thread each. Every command exits 0 on success and 2 with a line starting `samsize:` on an error, such as a missing or garbled file, an unknown corner or a folder that is no samsize project. `samsize rerun` exits 1 when a row is not met. Ctrl-C (SIGINT) kills every ngspice process that the command started, drops its queued benches and ends it with exit code 130, before any report is written. SIGTERM does the same with exit code 143. An interrupted study is continued with `--resume`.

## Sign-off

The sign-off command is `signoff`, which must be installed on the machine. `signoff run signoff/slice.toml` runs the kit's DRC, Magic and Netgen LVS, parasitic extraction, and the project's benches on the extracted cells at every corner, with the Monte Carlo rows and the planted faults. Only a run whose last line is `SIGNOFF PASS` is signed off. `.ci/run` installs the packages, builds every netlist and layout from source, runs the originality check, and then runs `make test` beside `signoff run signoff/slice.toml`, each into its own log in `build/ci/`, and fails when either fails. Its times and CPU budget are in runs/ci.md. The specification's rows that are not met yet, and the parts not built yet, are listed in `signoff/pending`.

`signoff/slice.limits.toml` is an unchanged copy of the locked specification, refreshed with `make lock`.

## Tools

| tool | use |
|---|---|
| signoff | sign-off: DRC, LVS, extraction, benches, faults |
| ngspice 45 | simulation, with the kit's `.spiceinit` and PDK=ihp-sg13g2 |
| KLayout | layout generators (`klayout -zz -r`) and the kit's DRC deck |
| klayout Python module | the slice area function and the guard-ring rule, in plain Python |
| Magic, Netgen | extraction and LVS, run by signoff |
| IHP SG13G2 PDK | under `PDK_ROOT` (models, PCells, rule decks) |
| Python 3.11 | the `samsize` package: Jinja2, NumPy, SciPy, Matplotlib, Optuna, pytest |

## Layout of the repository

| path | contents |
|---|---|
| samsize/ | the package and the `samsize` command; samsize.sim runs ngspice with one model load per corner, samsize.model is the hand model |
| templates/cells, templates/benches | Jinja2 templates of the cells and benches |
| layout/ | KLayout generators, the `layout` package that samsize imports |
| design/sizes.toml | the signed-off sizes |
| design/optimise.toml | the optimiser's counts, targets and area budget |
| signoff/ | sign-off configuration, locked limits, pending list |
| tests/ | pytest; tests/cases for inputs written here, tests/faults for planted test bugs |
| doc/ | design review table and reference manual |
| runs/ | short reports of runs |
