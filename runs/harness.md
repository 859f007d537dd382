# Harness benchmark

The harness runs every candidate of a bench at one corner in one ngspice process. The deck's control block is repeated for each candidate after `alterparam` and `reset`, so the kit's models and the OSDI device library are loaded once. The alternative is one process per candidate, each of which loads them again.

The figures below come from `runs/harness.py` on commit b75d381, which times both ways side by side in one run, one process at a time, with the same 50 candidates. The machine has 8 cores, and each run uses one thread. Both ways printed the same figure for every candidate.

| bench | swept parameter | corner | one process each (s) | one model load (s) | ratio |
|---|---|---|---|---|---|
| read_current (DC read stack) | pass_gate_w, 0.15 to 0.50 um | tt | 7.17 | 0.55 | 13.0 |
| read_current (DC read stack) | pass_gate_w, 0.15 to 0.50 um | ss_hot | 8.28 | 0.31 | 26.3 |
| swing (transient read of 8 cells with its DC and AC set-up) | bitline_budget, 8 to 12 fF | tt | 58.42 | 49.36 | 1.2 |

The ratio of 5 is met for the DC bench, where loading the models is most of the work. The shared run of the DC bench lasts under a second, so its ratio moves with the machine's load (15.7 at both corners in an earlier run of the same commands). The swing bench spends about 1 s simulating each candidate against roughly 0.15 s of model load, so a shared load saves little there. Before the harness freed each candidate's plots with `destroy all`, the shared process of the swing bench was slower than separate processes (a ratio of 0.9), because every analysis was kept in memory.

Commands at b75d381, where the script took a rendered deck and edited its parameter line:

```
python3 -c "from samsize.model import current; current.render('build/harness_benchmark/decks', current.design_bitcell(), False)"
python3 runs/harness.py build/harness_benchmark/decks/read_current.sp pass_gate_w 0.15 0.5 iread tt
python3 runs/harness.py build/harness_benchmark/decks/read_current.sp pass_gate_w 0.15 0.5 iread ss_hot
python3 -c "from samsize.model import swing; swing.render_bench('build/model/start.toml', 'build/harness_benchmark/swing')"
python3 runs/harness.py build/harness_benchmark/swing/benches/swing.sp bitline_budget 8 12 time_65mv_ps tt
```

The script now renders its deck by bench name and runs each single candidate as a batch of one, which loads the models in its own process as before. `PYTHONPATH=. python3 runs/harness.py read_current pass_gate_w 0.15 0.5 iread tt` on commit 36ff7ef, which made that change, took 6.60 s one process each against 0.33 s with one model load, a ratio of 19.8, on the same 8 cores shared with other runs. Both ways printed the same figure for every candidate.
