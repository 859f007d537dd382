Design review
=============

The plan of the slice was read for failures before design work began, and each finding came with a concrete failing case. The plan was corrected for every finding. The table keeps the failing case, its severity, the fix, and the test or run that covers it. A finding whose covering part is not built yet names that part, and the part's row stays in ``signoff/pending`` until it is built.

Findings on the slice plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A write of 0 leaves DL at 0 V. The next read of that column shares about 3.5 fF at 0 V with 6 fF of bitline at 1.2 V, a bias of about 440 mV towards the old value, so the old word is read.
     - high
     - A second precharge instance, gated by PRE_N, precharges and equalises DL and DLB.
     - The read bench writes the opposite data to another cell of the read column before each timed read, so the data lines start from the old value, and the ``read_access`` and ``bl_diff_at_sae`` rows judge it on the schematic at every corner (runs/slice.md). The extracted rows wait for the slice's layout.
   * - R2
     - The plain model sections carry no mismatch, so a Monte Carlo of device pairs returns identical devices, a zero Pelgrom fit and a zero offset sigma that passes.
     - high
     - Sample runs load ``mos_CORNER_mismatch`` and nominal runs ``mos_CORNER``. A set with zero spread is an error.
     - ``tests/test_sim.py`` (a set of samples from a deck with no mismatch raises, naming its run folder) and ``tests/test_pelgrom.py`` (a pair run on plain ``mos_tt`` raises). The fitted single-device threshold coefficients are 3.70 mV um for sg13_lv_nmos and 2.14 mV um for sg13_lv_pmos, 5.2 % and 2.8 % under the kit's 3.9 and 2.2 mV um (runs/model.md).
   * - R3
     - Symmetric bitcells and the NAND output latch can start at their balanced point, so the write bench finds no crossing and a read of held data never moves DOUT.
     - high
     - Every bench opens with untimed write and read cycles or sets Q, QB and the latch with ``.ic``. A timed read always reads the value opposite to the held DOUT.
     - The read and write benches open with untimed writes and reads of the opposite data and set every other cell with ``.ic`` without ``uic``. Each checks the level its timed edge starts from and prints no figure when it is wrong; ``tests/test_slice_benches.py`` runs each check just inside and just past its limit. The sense-delay bench presets DOUT before each timed decision. The pattern bench's first read starts from the output latch's power-up value, which is low at tt, ss_hot and fs_hot and high at ff_cold and sf_cold.
   * - R4
     - With SAE moved 150 ps earlier it fires before WL, DOUT may never move, and a failed access measure voids the whole run, so the bitline row is never judged.
     - medium
     - The bitline differential comes from a measurement that no other line uses, and the DOUT measures are in the read bench's ``may_fail``.
     - The read bench takes the differential from its own measure and lists the DOUT measures in ``may_fail`` (``signoff/slice.toml``). ``tests/test_slice_benches.py`` checks that a read with no decision still prints its differential. The ``sae_150ps_early`` fault of ``signoff run`` fails ``bl_diff_at_sae`` with the row judged.
   * - R5
     - The optimiser drives the differential to exactly 50 mV on the schematic, and about 4 fF of extracted wire cuts it to about 43 mV. A 40-sample sigma is uncertain by about 11 %.
     - high
     - Internal targets (offset estimate 8.5 mV, differential 65 mV, SNM 135 mV, sense delay 200 ps, write time 320 ps), the layout's capacitances fed back into the sizes file, and a re-run on extracted netlists before sizes are adopted.
     - The targets are the optimiser's constraints in ``design/optimise.toml``, and ``tests/test_optimise.py`` reduces a candidate against them. ``samsize rerun`` runs every binding row of a sizes file from fresh netlists, and runs/rerun-design.md gives the signed-off sizes on the schematic at the five corners with 40 samples for the mismatch rows. No candidate has been adopted yet, so the re-run on extracted netlists before adoption has not been run (runs/optimise-default.md).
   * - R6
     - At VDD common mode the input pair has a gain of 1 to 2 ahead of the latch. A trial with a 4.8/0.13 pair gave 31 mV of offset sigma, 26 mV of it from the latch NMOS pair.
     - high
     - The offset estimate sums each pair's Pelgrom sigma times a referral factor found by bisection, and the tail is sized for a low input overdrive.
     - The StrongARM trials confirmed the finding (19 to 26 mV at fast sizes), so the amplifier is a double-tail latch (runs/sense_amp.md). ``samsize.model.offset`` gives the estimate from referral factors found by bisection, 5.8 to 7.9 mV over the corners. It is 10 to 12 % under a 40-sample Monte Carlo of the whole amplifier at tt and fs_hot, and ``tests/test_offset.py`` checks the input pair's factor of 1 by simulation. The intermediate pair's factor lies inside the hand bracket of the input pair's gm/Id at tt and 19 % above it at fs_hot. The ``sa_offset_sigma`` row of ``signoff run`` on the extracted cell covers the limit.
   * - R7
     - A swing budget of 61 uA into 12 fF ignores the wordline rise of 160 to 220 ps at ss_hot and the mux, and is off by more than a factor of 2.
     - high
     - The swing is the cell current integrated over the wordline ramp into bitline and data-line capacitance through the mux, and t_sae is budgeted at 100 to 150 ps.
     - ``tests/test_hand.py`` holds the model's differential at 60, 100 and 150 ps after WL and its time to 65 mV within 20 % of a transient of 8 bitcells, one mux leg and the macro's wordline load at tt and ss_hot. The largest difference is 13.6 % (runs/model.md). Against the slice's own read bench the model's differential is 53 to 61 % of the bench's at tt and ss_hot, a listed miss in runs/model.md whose cause was not traced.
   * - R8
     - The capacitance budget counted the bitline only. A trial gave 9.5 fF on BL and 20.2 fF on DL, so the cell sees about 31 fF, 2.6 times the budget.
     - high
     - Separate bitline and data-line budgets, the data line counting four mux legs, write driver, precharge, amplifier gates and wire.
     - ``tests/test_capacitance.py`` (each budget is the sum of its listed parts). The bitline's cell part is within 1.6 % and 11.3 % of ``signoff extract`` of the bitcell tile scaled to 8 rows (runs/model.md). Not built yet: the data-line comparison, which needs the drawn slice.
   * - R9
     - A pair at 0.62 um2 gives 7.0 mV, and halving its width gives 9.9 mV, under the limit, so the half-width fault is not caught while the clean sigma is under about 7.1 mV.
     - medium
     - The hand model gives the half-width sigma beside the clean one. A fault that is still not caught stays listed, and the design is never weakened to catch it.
     - The hand model gives 7.8 to 9.2 mV for the half-width pair beside 5.8 to 7.9 mV for the clean one (runs/sense_amp.md). The ``sa_pair_half_width`` fault of ``signoff/slice.toml`` records whether the row catches it. ``samsize rerun`` gives both sigmas on the same seeds, 12.42 mV for the half-width pair beside 10.75 mV for the clean one at fs_hot on the schematic (runs/rerun-design.md). On the offset bench of A1 the extracted cell gives 8.02 to 8.89 mV with the half-width pair against 6.07 to 6.36 mV clean, so the fault is still not caught and stays listed.
   * - R10
     - With the pull-down at the pass-gate width, the read SNM at fs_hot was 114.5 mV in the plan's trial, 5.5 mV under the limit, and every other corner passed.
     - medium
     - The patch sets the pull-down width exactly to the pass-gate width and is never redefined. Its read SNM is recorded at every corner with each run.
     - The ``bitcell_beta_one`` fault of ``signoff/slice.toml`` (``fails = "spec:read_snm"``). Its figures at every corner are in runs/bitcell.md.
   * - R11
     - A width under 0.3 um that is not a multiple of 10 nm makes the PCell draw a device without contacts.
     - low
     - Every size is stored on the 10 nm grid, and a sizes file with an off-grid width or length is an error that names the key and the file.
     - ``tests/test_sizes.py``, including a width 5 nm off the grid.
   * - R12
     - signoff builds nothing, so a fault that patches a source with no build step leaves the built files as they were and is not caught.
     - medium
     - Every ``[[fault]]`` that patches a source has ``build = "make"``.
     - The ``bitcell_beta_one`` fault entry. Later faults follow the same form.
   * - R13
     - The sense-delay bench loads DL with the capacitance held in the sizes file. After a layout change the real load can differ unnoticed.
     - low
     - A test compares the capacitances in the sizes file with a fresh ``signoff extract`` within 10 %.
     - Not built yet: the slice layout and the data-line capacitance in the sizes file.

Cases from a second reading of the plan
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - COL is held one-hot from the previous cycle. With COL[0] still high, WE and DIN = 0 pull DL and BL0 to 0 V before COL moves to column 1 and WL[r] rises, so cell (r, 0) sees a write condition and can flip.
     - high
     - COL is low between accesses. It falls after WL falls and rises only with the next WL, after PRE_N and WE are set. The macro's column decoder is gated the same way.
     - Not built yet: the column mux, the pattern bench (which must hold COL through the write set-up of the next cycle, not return it to zero) and the column decoder. Their rows in ``signoff/pending`` carry the rule.
   * - C2
     - The crossings left out fs at 125 C and 1.08 V, the worst case for read SNM, and sf at -40 C and 1.08 V, the worst for writing.
     - medium
     - Both are added to the required crossings. The read SNM at fs, 125 C and 1.08 V is a row of the project's own configuration (``read_snm_low_supply``, 40 samples). Its schematic and extracted figures are in runs/bitcell.md.
     - ``read_snm_low_supply`` in ``signoff/slice.toml``. The write case is not built yet: the write bench, listed under the crossings study in ``signoff/pending``.

Review of the sense amplifier
-----------------------------

The plan's StrongARM latch was replaced by a double-tail latch, so the amplifier was read again for failures, by its trials and by the extracted runs of ``signoff run``. The trials are in runs/sense_amp.md.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The set-reset latch loads the amplifier according to the value it holds. With the StrongARM outputs on the upper device of each NAND stack, the nominal offset was 36 mV towards the held value, and an offset search that presets DOUT measures the lean rather than the mismatch.
     - high
     - Buffer inverters stand between the latch and the NAND gates, and each buffer output drives the lower device of its stack. The nominal offset of the double-tail latch is 0.05 to 0.15 mV at every corner.
     - The nominal column of the offset estimate (runs/sense_amp.md), and every sample of the ``sa_offset`` bench, which presets DOUT before each trial.
   * - S2
     - The sense delay misses its limit. After extraction it is 536 ps at ff_cold to 898 ps at ss_hot against 250 ps. The double-tail decision takes 150 to 250 ps and the buffer, both NAND gates and the output inverter into 10 fF take as long again, slowed further by the cell's long tracks.
     - high
     - None yet. Faster sizes raised the offset estimate to 12 to 23 mV and were no faster, and larger output gates gained nothing. A shorter layout and an output path without the buffer stage are the open routes.
     - ``sense_delay`` stays in ``signoff/pending`` as unmet, with its figures.
   * - S3
     - The input pair's gate capacitance couples the tail's fall into the data lines. On the 14.6 fF data-line budget the lines dip by 174 to 257 mV within 200 ps of SAE, which lowers the pair's overdrive during the decision.
     - medium
     - None in the amplifier. In the slice the selected bitline adds its capacitance through the mux, and the dip comes after the decision has formed.
     - The ``kickback`` stretch row of ``signoff run``. The read bench of the slice measures the bitline kickback.
   * - S4
     - With a 1 ns cycle the extracted input stage was not fully reset: its outputs were at 1.11 V and 1.00 V, not at VDD, when SAE rose again, a lean towards the previous decision.
     - medium
     - The delay bench runs at a 2 ns cycle. The slice's cycle time must leave the resets their time, or the resets must grow.
     - Not built yet: the slice's read bench, which reads opposite data in consecutive cycles at the cycle time of the sizes file.

Findings from the review of the optimiser and extraction plans
--------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - O1
     - Near the lower t_sae bound DOUT never moves. One ngspice error fails every candidate of the batch, TPE ignores failed trials and never learns the region, and a delay measured without a start at its timed edge, or preset to 0, meets a maximum.
     - high
     - Markers around each candidate charge its errors to it alone. A read, write or decision that does not complete makes the trial infeasible with a penalty objective, a harness fault fails it, and the reducer refuses a figure outside its valid range.
     - ``tests/test_sim.py`` charges an error between the markers to its own candidate. ``tests/test_optimise.py`` keeps the other candidate's figures when one fails, sorts an amplifier that does not decide, a DOUT that does not move and a cell that does not flip into infeasible trials ranked below every working one, and records an ngspice failure as a failed trial with its reason. ``tests/test_worst.py`` and ``tests/test_optimise.py`` refuse 0 ps, -1 ps, a delay at the cycle and a differential of the wrong sign, naming figure and corner. The read and sense-delay benches print ``dout_ok`` and start every delay at its timed edge. Of the 20 trials of runs/optimise-default.md, 15 were infeasible in this way and none failed.
   * - O2
     - The read SNM taken as nominal less three fitted sigmas is about 10 mV optimistic at fs_hot, because the mismatch mean lies under the nominal, and the low-supply row is left out.
     - high
     - The constraint is nominal less the fitted mean shift less three fitted sigmas, refitted from a 40-sample run on the best candidate before every batch, taken over the five corners and fs_hot at 1.08 V.
     - ``tests/test_optimise.py`` checks the signed statistic of a candidate against a hand calculation. runs/optimise-default.md gives it at all six conditions. For the signed-off sizes the optimiser's fit gave 164.4 mV at fs_hot against 155.4 mV in the 40-sample re-run on other seeds (runs/rerun-design.md), so the fitted shift and sigma still differ by about 9 mV between two sets of 40 samples, inside the 15 mV between the target and the limit.
   * - O3
     - An estimate on 8.5 mV with a 25 % error can mean a true sigma of 10.6 to 11.3 mV, which a 40-sample set finds over 10 mV in most runs. The optimiser seeks out the estimate's error.
     - high
     - The best feasible candidates get a whole-amplifier Monte Carlo of 200 samples at the worst estimated corner on seeds of their own before adoption, only 8.4 mV or less is adopted, and the ratio of measured to estimated sigma sets the next run's target.
     - ``samsize.optimise.confirm`` and ``offset.estimate_ratio`` in ``design/optimise.toml``, tested in ``tests/test_optimise.py`` (a ratio above 1 tightens the target and one under 1 leaves it). No trial was feasible, so no confirmation has run yet (runs/optimise-default.md). The failing case holds for the signed-off amplifier itself: its estimate at fs_hot is 7.9 mV, and three 40-sample sets on the schematic gave 8.28, 8.74 and 10.75 mV (runs/optimise.md).
   * - O4
     - The pass gate grows towards the column edge and the cell outline does not follow, so the 2x2 tile fails Act.b at 0.51 um and shorts at 0.61 um while the area seen by the optimiser stays the same.
     - high
     - Each generator reports the sizes it can draw and refuses others with an error, the bounds are clipped to them, a refused geometry is an infeasible trial, the outline follows the device sizes, and a device in n pieces is searched on an n x 10 nm grid (the input pair on 40 nm, so that its half-width fault stays on the grid of its pieces).
     - ``tests/test_area.py`` (refusals and the outline), ``tests/test_optimise.py`` (clipped bounds, an empty range naming its key, a refused geometry as an infeasible trial, the 40 nm grid of the input pair) and runs/tile_bounds.md (the tile drawn at the upper bounds, with signoff's DRC and LVS).
   * - O5
     - With R and C extraction a net's other pieces are named NET__*. ``.ic`` with ``uic`` sets one piece only, so a latch or cell set that way starts undefined, and a capacitance summed on NET alone counts one piece.
     - medium
     - No bench uses ``uic``. The start state comes from untimed cycles or ``.ic`` without ``uic``, and each timed bench checks the level its timed edge starts from and prints no figure when it is wrong, naming the bench and the net. Capacitance read from an extracted netlist is summed over NET and every NET__* piece, coupling between pieces of one net left out and each capacitor counted once.
     - No template under ``templates/benches`` contains ``uic``. ``tests/test_slice_benches.py`` runs the start-level checks of the read and write benches just inside and past their limits, and the sense-delay bench checks DOUT before each timed decision. ``tests/test_capacitance.py`` sums a hand-written netlist of three pieces to the hand addition and fails on a garbled or missing netlist.

Repairs from a trial as a new user
----------------------------------

The tool was tried as a new user would try it, on a fresh clone with an empty home folder and the README's commands. The cases below were found that way and mended.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - ``pip install .`` places the package in site-packages, and the installed ``samsize model`` looked for ``design/sizes.toml`` beside the package and stopped. ``samsize render`` failed the same way on the vector file.
     - high
     - ``samsize.project`` finds the project from the current directory or from ``--root``, and a folder that is no project is an error naming it. The ``layout`` package is installed with ``samsize`` and each imports the other by name.
     - ``tests/test_install.py`` installs a clean clone into its own virtual environment and runs ``samsize model`` and ``samsize render`` from the clone and from another folder with ``--root``.
   * - U2
     - A width of 0.10 um, a length of 0.10 um and a width of 60 um rendered with exit 0, and an unknown key was ignored, so a typing error changed the design silently.
     - medium
     - The sizes file is checked against the kit's limits for sg13_lv_nmos and sg13_lv_pmos, read from the kit's ``sg13g2_tech.json`` (0.15 to 10 um wide for each piece, 0.13 to 10 um long), against the sizes each layout generator draws, and for unknown keys and sections.
     - ``tests/test_sizes.py``, with values just past and just inside each limit for both device kinds, unknown keys, and a missing or garbled technology file.
   * - U3
     - ``samsize optimise`` and ``samsize rerun`` wrote their reports into ``runs/``, so a trial run overwrote a committed report.
     - medium
     - Reports go to ``build/reports`` unless ``--runs runs`` is given.
     - ``test_default_run_of_three_trials_leaves_the_tracked_tree_alone`` in ``tests/test_optimise.py`` and ``test_default_folders_leave_the_tracked_tree_alone`` in ``tests/test_rerun.py``.
   * - U4
     - Under ``taskset -c 6,7`` the optimiser started eight processes and its report said 8 cores.
     - low
     - Worker counts default to the cores the process may use, and every report prints the count it used.
     - The three-trial run above runs under ``taskset`` on two cores and reads "on 2 cores" in its report. ``tests/test_optimise.py`` and ``tests/test_rerun.py`` check the default with a faked affinity.
   * - U5
     - A deck for a corner, a sample or a step limit was made by rewriting a rendered deck with regular expressions in four places, so the same bench existed in two forms, and a template line written another way than the expressions expected broke the run or was left unchanged.
     - medium
     - Every deck is rendered for its run from the corner, seed, step limit, parameters and candidates, through ``run.header``, ``run.control``, ``run.step`` and ``run.file`` in the templates, and one function builds the templates' context. A deck that does not take the run's model section and settings is refused.
     - ``tests/test_sim.py`` refuses a rendered deck given for another corner, a deck with two model sections and a batch of a deck without the run's control block. runs/render.md gives all 173 figures of 21 benches equal before and after at tt.
   * - U6
     - The optimiser and the re-run parsed their own options, printed other prefixes and exited 1 on bad input, and several options had no help.
     - low
     - One parser serves every command, every option has help, and bad input exits 2 with ``samsize:``.
     - ``tests/test_cli.py``.

Findings from the review of the amplifier redesign
--------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - The offset bench preset DOUT low before every trial and drove DL and DLB from ideal sources, so it measured one threshold only and no kickback, and a shift towards the held value passed the sigma row.
     - high
     - The offset bench bisects each sample twice, with DOUT held low and held high before the trial, on data lines set through switches onto their loads and released before SAE. It prints the mean of the two thresholds as the offset, each threshold and half their gap. The rows ``sa_offset_held_low`` and ``sa_offset_held_high`` of ``signoff/slice.toml`` judge each nominal threshold against 2 mV at every corner on the extracted cell. They are printed rows (stretch), not binding, while the signed-off cell misses them (A6), because the locked pending list admits no row of the project's own. They turn binding with the next issue's amplifier.
     - ``test_thresholds_held_low_and_high_agree_within_1_mv`` in ``tests/test_offset.py`` at the five corners on the schematic, and the reading in ``tests/test_measure.py``. On the schematic the signed-off cell gives 0.05 to 0.15 mV held low and -0.18 to 0.00 mV held high (``signoff sim signoff/slice.toml sa_offset --schematic --samples 0``), and the double-tail candidate -0.15 to -0.05 and 0.09 to 0.18 mV (runs/sense_amp.md). The drawn cell misses both rows after extraction, and ``signoff run`` prints them unmet (A6). ``samsize rerun`` judges a row with both a min and a max by the value farthest past or nearest to either limit (``tests/test_rerun.py``).
   * - A2
     - A schematic delay target leaves no room for what extraction costs, which was a factor of 1.49 to 1.83 for the drawn double-tail latch.
     - high
     - The study gives each candidate's sense delay on the schematic and with the drawn cell's wiring per inner net, and their ratio. The amplifier's target holds after extraction (200 ps).
     - runs/sense_amp.md, the topology study (``python3 -m samsize.model.amplifier --samples 200``): the wiring costs a factor of 1.38 to 1.40 for the double-tail candidate and 1.45 to 1.57 for the StrongARM candidate. The extracted ratio of the drawn cell comes with the next issue, which draws it.
   * - A3
     - Extraction makes the benches slower, and CI approaches its 60 minutes.
     - medium
     - The cycle time is sized again for the new amplifier, so every slice bench is shorter, and each CI run records the time of each check. Leakage is taken at an operating point with every bitcell and the output latch set by nodesets and checked on their side after it converges, not over 100 idle cycles.
     - The cycle is 2000 ps. ``signoff sim signoff/slice.toml read write pattern leakage`` at 2000 and at 1500 ps met every slice row on the schematic with the signed-off amplifier, with figures within 1 % of those at 3000 ps except the smallest leakage (runs/slice.md), and the candidate's read and pattern benches pass at 2000 ps. The operating point agrees with the transient within 1.5 % at fs_hot (125.8 against 127.6 nW), and at sf_cold it gives 0.79 nW in place of the transient's unsettled 1.19 nW (``signoff sim signoff/slice.toml leakage --schematic`` on commits 989d1d7 and 8d20493, runs/slice.md); the five corners take 5.4 s against 191 s. ``tests/test_slice_benches.py`` checks that a storage or latch node just past its set level, or an input just past idle, leaves no figure. CI times by group and a budget in CPU minutes are in runs/ci.md.
   * - A5
     - The sense-delay bench loaded each data line with the hand model's whole budget, which already counts the amplifier's input gates, and the amplifier cell brings them again.
     - medium
     - Each data line carries the budget at its worst corner less the amplifier's own input capacitance, measured by AC on the amplifier cell (9.8 fF from 14.52 fF less 4.81 fF at ss_hot). The sizes file says so in its source text. The offset bench uses the same load.
     - ``tests/test_amplifier_input.py`` compares the AC input capacitance with the kit's gate capacitance per um and checks that both benches carry the sizes file's load. The candidates are run on the same load; the double-tail candidate's own input is 8.87 fF by AC, which its cell brings. ``python3 -m samsize.model.checks --decision`` sets the sense-delay bench, at the read bench's own differential at SAE, beside the decision inside the read bench for the signed-off cell: 369.2 against 365.5 ps at tt (209.7 mV) and 512.0 against 473.3 ps at ss_hot (82.5 mV), within 1.0 and 8.2 %, inside the 10 % of the review's test (runs/sense_amp.md). ``tests/test_decision.py`` checks the reading and the goal.
   * - A6
     - The drawn double-tail cell is asymmetric outside its input pair, and after extraction it needs DL about 20 mV above DLB to read a 1 whatever it holds, which a sigma row cannot see.
     - high
     - The next amplifier is drawn mirror-symmetric about its centre line along the whole signal path. The nominal-offset rows of A1 run on the extracted cell at every corner, and once they are binding with that cell an asymmetric layout fails CI.
     - ``sa_offset_held_low`` and ``sa_offset_held_high`` in ``signoff run``, binding rows that the drawn cell misses with 34.45 to 43.75 mV and 34.15 to 36.25 mV after extraction, so both stand in ``signoff/pending`` with these figures until a drawn cell meets them (``signoff sim signoff/slice.toml sa_offset --samples 40`` on commit 75738b4, whose 40 samples per corner give a sigma of 6.06 to 6.37 mV, runs/sense_amp.md). The capacitance report of mirrored nets comes with the next issue's layout.
   * - A7
     - The hand check of the double-tail candidate's intermediate factor gave 0.19 to 0.23 from the input stage's gm/Id and fall, half of the 0.41 to 0.45 that the offset bench finds, because each falling stage output pulls its own floating data line down through the input device's gate-drain capacitance (4.98 fF against 18.67 fF of line), which takes back part of the input difference.
     - medium
     - The hand factor adds Cgd over the line's capacitance to 1 / (gm/Id fall), with Cgd from the input device's operating point and the line as the sizes file's load plus the cell's own input by AC. The offset estimate's factors are taken on the loaded, switched data lines, so they already hold the effect. A larger pair raises Cgd with the line fixed, so a wider input pair refers the later pairs more strongly on this bench than on ideal sources.
     - ``python3 -m samsize.model.amplifier --hand-check``: simulated over hand 0.89 at tt and 0.95 at fs_hot (runs/sense_amp.md). ``tests/test_amplifier_checks.py`` holds the hand factor at tt within 30 % of the simulated one and checks the formula with given figures.
   * - A8
     - The hand model's access with the double-tail candidate is 0.68 to 0.71 of the slice's read bench, outside its 20 % goal, and with the re-sized StrongARM 0.59 to 0.61.
     - low
     - None yet: the model leaves out the time from SAE to the input stage's current and charges each output gate at its saturated current with no allowance for its slow input edge (runs/slice.md). The read bench, not the model, decides the read rows.
     - ``python3 -m samsize.model.amplifier --slice --candidates double_tail`` and ``--candidates strongarm``, listed as misses in runs/slice.md with the StrongARM's inner nets placed by ``runs/amplifier_nodes.py``; ``tests/test_budget.py`` checks each candidate's sense and output parts by hand.

Findings from the review of the rewritten plan
----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F3
     - A clean clone's CI on 989d1d7 took 52.8 min on 8 shared cores and 58.6 min on 2. The faults group took 1933 s, because the half-width fault's 200 extracted offset samples run about two at a time and each costs 23 trials of 3.5 ns, and the same samples run again in the spec group.
     - high
     - The held-low search starts from 51.2 mV either side of zero, which covers the half-width cell's spread, and the held-high search from 12.8 mV either side of the held-low bracket. Each window widens only on a side whose end misses the flip, and an end is tried only when the halvings close in on it. A trial lasts 3.3 ns. pytest runs beside ``signoff run`` in ``.ci/run``.
     - The bench writes each sample's trial count and widenings, and ``samsize.measure`` replays the search and fails a trial already proved (``tests/test_measure.py``). ``tests/test_offset.py`` runs the bench on a stand-in comparator with thresholds just inside and just past each start window, held low and high in both orders, and one that never flips, which fails. On the extracted cell the samples cost 18.00 to 18.53 trials on average at each corner (``signoff sim signoff/slice.toml sa_offset --samples 40`` on commit 75738b4, runs/sense_amp.md), and ``runs/offset_trial.py`` shows that an input 0.2 mV past each threshold decides inside the trial at ss_hot. CI times are in runs/ci.md.
   * - F2
     - The read cycle kept COL high until 85 % of the cycle, so the amplifier decided with the selected bitline attached through the mux leg, where the StrongARM's offset at fs_hot grows from 8.78 mV on floating lines to 9.9 to 10.3 mV, so the offset bench would report a margin that the slice does not have.
     - high
     - On every read WL and COL fall at SAE's source edge (``samsize/stimulus.py``), and the benches drive SAE through four more inverters ahead of its two-inverter driver, so the leg is off before SAE reaches half supply. The read bench prints no figure but ``dout_ok`` from a read whose leg is still on (COL above a tenth of the supply or its inverse below nine tenths) when SAE crosses half supply, and prints the time by which the leg was off (``leg_off_ps``). t_sae is 200 ps, because a shorter wordline pulse left the StrongARM candidate 51.2 mV at ss_hot.
     - ``tests/test_stimulus.py`` (a read, a write and a read after a write), ``tests/test_slice_benches.py`` (a leg just past and just inside off). The leg is off 54.7 to 86.9 ps before SAE with the signed-off amplifier and 58.7 to 94.0 ps with the StrongARM candidate, and every slice row stays met on the schematic (``signoff sim signoff/slice.toml read write pattern leakage --schematic`` and ``python3 -m samsize.model.amplifier --slice --candidates strongarm`` on commit 4433f44, runs/slice.md). The comparison of the slice's in-situ offset with the offset bench is the swing-against-offset study's (runs/swing_offset.md).
   * - F6
     - The pattern bench held the column select until the next access edge, so the binding pattern row decided with the bitline attached and the kick shared onto the bitline of the cell being read.
     - medium
     - Every read's column falls at SAE's source edge in every bench. The pattern bench's held column rises again as SAE falls and stays high through the next cycle's precharge and write set-up, so the held stretch of design review C1 follows reads as well as writes.
     - ``test_held_column_of_a_read_is_low_while_sae_is_high`` in ``tests/test_stimulus.py`` and the pattern test that every read's column falls at SAE (``tests/test_pattern.py``); 32 of 32 words at every corner with either amplifier on the schematic (runs/slice.md).
   * - F7
     - Moved to SAE's source edge, a write's wordline would last 180 ps, while a write needs 153 to 218 ps after WL reaches half supply, so write_time and the pattern would fail at every corner.
     - medium
     - Only reads end WL and COL at SAE's source edge; writes keep them to 85 % of the cycle. The write bench prints no write time when Q and QB cross after WL falls through half supply.
     - ``test_write_keeps_wordline_and_column_to_85_percent`` in ``tests/test_stimulus.py``, and writes that flip just before and just after WL falls in ``tests/test_slice_benches.py``. Every write flips at least 897 ps before WL falls (ss_hot, StrongARM candidate, runs/slice.md).
   * - F1
     - The chosen double-tail latch takes 304 ps at ss_hot on its schematic at its fastest sizing that meets the offset targets, and no double-tail reaches 250 ps at the first drawn cell's extraction factor. The study's StrongARM had been sized on the offset bench with ideal sources, so it got a long latch and a weak tail.
     - high
     - The StrongARM is sized again on the project's own offset and sense-delay benches (input pair 11.74/0.13 in two halves per side, tail 9.90/0.13, latch NMOS 7.45/0.20, latch PMOS 2.50/0.13) and is the choice. It takes 123.6 to 184.8 ps plain and 145.9 to 217.6 ps with the wiring allowance, against the double-tail's 198.8 to 316.4 and 232.7 to 369.0 ps. It misses the 180 and 200 ps targets at ss_hot alone, held by the latch NMOS length that keeps the input share above two thirds; the miss is written with its best figure.
     - ``runs/strongarm_figures.py delay`` and ``python3 -m samsize.model.amplifier --every-corner --samples 200 --candidates strongarm`` on commit 4595b53 (5.70 to 6.13 mV over 200 samples at every corner, input share 0.71 to 0.83), runs/sense_amp.md; ``tests/test_amplifier_variants.py`` for the study's new modes.
   * - F4
     - The StrongARM's figures came from a bench with an ideal 20 ps SAE ramp; through two kit inverters the same sizes gave another sigma, a half-width sigma under 10 mV and a lean of 3.4 to 5.9 mV towards the held value.
     - high
     - Every figure of the re-sized StrongARM is from the project's own benches. Its two nominal thresholds lie within 0.15 mV of zero and 0.10 mV of each other at every corner, set by the neutraliser's width (1.60 um, from a sweep) and the resets' 1.11 um. With the pair at half width its sigma is 8.57 mV at fs_hot, so the fault sa_pair_half_width would escape the 10 mV row; it stays a listed miss and the design is not weakened to catch it. The start sizes gave 8.60 mV on seeds 12001 to 12040 in a scratch run, so the review's 6.65 mV over 40 samples was a low draw, and their lean was -0.3 mV with this template's output stage.
     - ``runs/strongarm_figures.py sweep neutral_pmos_w`` and ``half`` (runs/sense_amp.md, "Lean towards the held value" and "Offset at 14 fF per line and with the pair at half width").
   * - F5
     - On floating lines the kick turns a difference between DL's and DLB's capacitance into offset, and the sigma grows with the lines' load.
     - high
     - The re-sized StrongARM kicks its lines by 617 to 648 mV, and load on DLB alone moves its threshold by 16.2 to 16.6 mV per fF, so DL and DLB must agree within 0.12 fF for 2 mV. Its sigma at 14 fF per line is 5.91 to 6.65 mV, inside 8.5 mV. The slice's lines are drawn as mirror images, and the swing-against-offset study measures the in-situ threshold on the slice's own lines.
     - ``runs/strongarm_figures.py line 14`` and ``imbalance`` (runs/sense_amp.md, "Load on one line, data-line capacitance and area"); the in-situ comparison in runs/swing_offset.md.
   * - F8
     - On 2 cores CI is bound by its total CPU time as well, 92.8 CPU minutes on 989d1d7, and the extracted slice's benches come on top.
     - medium
     - Post steps no longer load scipy (1.2 to 0.45 s of CPU a sample), and leakage is an operating point. Altering each offset trial's levels instead of resetting the circuit saved 12 % of a sample but let a trial's operating point start from the last trial's end, so it was reverted. runs/ci.md keeps a budget in CPU minutes by group and bench and projects the extracted slice's share. The targets of 40 minutes on 2 cores and 75 CPU minutes are not met (53.7 min and 84.0 CPU min on 2 cores with the reverted change, 47.5 min and 108.6 CPU min on 8 cores after it); the offset bench carries 57.1 of the 84.0 minutes, and its trial waits for the drawn StrongARM's extracted delay to be shortened.
     - Clean-clone runs of ``.ci/run`` on 2 cores on commits 5f3fd8e (75.0 min, 120.8 CPU min) and 45e89b2 (53.7 min, 84.0 CPU min) and on 8 cores on 0e21a7e (47.5 min, 108.6 CPU min), runs/ci.md; ``tests/test_offset.py`` runs the changed bench on the stand-in comparator, and its thresholds are unchanged at five corners on the extracted cell.
   * - F9
     - With the extracted sense amplifier and bitcell in the slice, a read of 1 takes over 1.2 ns at ss_hot and fails at ss and 1.08 V.
     - high
     - None yet.
     - No project run yet; named in ``signoff/pending``.
