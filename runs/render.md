# Render path before and after

Every deck is now rendered for its run from arguments: the kit's model section, supply, temperature and seed, the transient step limit of the search, the searched sizes as parameters and the candidates of a batch (`samsize.netlist.Run` and `Deck`). Before, `sim.prepare` rewrote the `.lib`, `.param vdd` and `.include` lines of a rendered deck with regular expressions, `parametric.with_parameters` inserted the parameter block, `optimise.coarse` rewrote the step limit and the SNM candidates' `wrdata` lines were renamed. The decks that signoff reads from `build/benches` are byte for byte the same as before.

`runs/render_check.py` runs every bench of the project once at tt, nominal, and writes every figure as printed. It was run on a770cae (before, in a copy that called the old `optimise.coarse` and passed rendered deck paths) and on 36ff7ef (after), each from a clean worktree with `PYTHONPATH` at its root and one thread per ngspice run. All 173 figures of the 21 benches agree to every printed digit.

| bench | how it runs | figures | differ |
|---|---|---|---|
| snm, sa_offset, sa_delay, pattern, read, write, write_trip, leakage | signoff's decks, one process each | 72 | 0 |
| read, write (5 ps step limit), sa_delay, snm | parametric decks, one candidate in a batch | 61 | 0 |
| unit_caps, device_caps, node_cap, node_cap of a tile, read_current, sa_offset with the model's cell, input_stage, pairs (20 pairs, seed 1), swing | the hand model's benches | 40 | 0 |

Command: `PYTHONPATH=. python3 runs/render_check.py OUT.json` from the project's root. The after run took 5 min 16 s on 8 cores with other work beside it.
