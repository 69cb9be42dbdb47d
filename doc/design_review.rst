Design review
=============

The plan was reviewed before any design work by reviewers who had only the
specification and the plan, and its faults were fixed in the plan. A second
reading of the plan found three more cases (S1 to S3). The amendments made while
the first delay arcs were built (a time step rule, one transient per grid point,
and the rules for S1 to S3) went to one more reviewer with the specification and
the plan, whose findings are in the third table. The plan's cost amendment
(sample-seeded Monte Carlo sessions, windows from the cell's own edge, restated
budgets) had a review of its own, M1 to M5, and the window rules as built went
to one more reviewer, whose findings are in the W table. The plan's
constraint-cost amendment had a review of its own, N1 to N5, and the searches
built for it another, R1 to R7. The constraint
searches (searches run in rounds of decks, the pass rules, the step geometry,
the triangle pulse and the off-grid check) went to one more reviewer with the
specification and the plan, whose findings are in the C table, and the
Monte Carlo search-cost repair to one more, K1 to K8. The plan's constraint
sigma amendment had two reviews of its own, P1 to P5 on its first form and
Q1 to Q5 on the form that was built. Faults found in the built libraries
after these reviews are in the X table.

A row marked *not built* names the pending row (``signoff/pending``) that
stands for it until the part exists.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - dlxtp_1 setup_falling at tt: Q follows D one for one while GATE is
       open, so a flip-flop pushout rule has no settled value and the search
       stops wherever its bracket began.
     - high
     - Pass rules per storage kind. A latch setup passes on D to Q within 10%
       of its transparent value with Q held after GATE closes.
     - Not built (``plan:cell:sky130_fd_sc_hd__dlxtp_1``).
   * - R2
     - dfrtp_2 RESET_B to Q is a clear arc with a fall table only. Preparing
       Q by the reset it measures leaves Q at 0 and no edge to measure.
     - medium
     - Each arc names its stored state. The clear arc of dfrtp_2 clocks in a
       1 (D high, CLK pulse) before RESET_B falls, and the measurement checks
       that Q sat at 1 before the edge.
     - Built for dfrtp_2: ``cells/sky130_fd_sc_hd__dfrtp_2.toml``, the
       before-state unit case of ``src/measure.rs``, and the RESET_B-Q items
       of signoff ``arcs`` (run of 2026-12-22, both configurations). dfbbn_1
       not built.
   * - R3
     - Seven of ten planned sensitivity factors evaluate to zero or touch no
       device of the six cells.
     - medium
     - Factors are the parameters that the corner files move.
     - Not built (``plan:sensitivity``).
   * - R4
     - Doubling L of dlxtp_1's storage-node special_nfet_01v8 devices leaves
       the model bins and ngspice stops, which is no catch. The cache key did
       not cover the netlist.
     - high
     - Decks carry the cell subcircuit inline, so the deck hash covers it. A
       device outside its bins is an error. The fault patch doubles X3.
     - Built: inline subcircuit in every deck and the test
       ``device_outside_its_bins_is_an_error`` (X8 of dfrtp_2). The dlxtp_1
       fault is not built (``plan:fault:dlxtp_1-latch-length``).
   * - R5
     - CLK to Q rise and fall delays of dfrtp_2 cross between grid loads, so a
       swap of the delay tables alone is caught only at some points.
     - medium
     - The fault swaps delay and transition tables together.
     - Built: ``tests/faults/clk_q_rise_fall_swapped.patch``, caught by
       signoff ``arcs`` in the slice run.
   * - R6
     - A linear sum of 3 ps and 4 ps meets an inclusive bound of 7 ps.
     - medium
     - The quadrature test asserts exactly 5 ps in both orders and a zero
       sigma stage.
     - Not built (``plan:quadrature-test``).
   * - R7
     - The slice's LVF and fixed 24-step searches exceed the CI budget.
     - high
     - Searches end at 0.5 ps, Monte Carlo searches start at the nominal
       result, and the budget uses measured costs.
     - The slice holds dfrtp_2 delay arcs at tt only. Its build took 38 s
       of the 171 s that ``.ci/run`` took on two cores with ``JOBS=2`` on
       2026-12-22. Searches are not built.
   * - R8
     - The full LVF estimate was too low for a session.
     - medium
     - Per-cell make targets and the deck cache let a build resume.
     - Built: ``build/fragments/CORNER/CELL.lib`` is a make target per cell
       and corner, and the cache under ``build/cache`` is keyed by deck hash.
       LVF is not built (``plan:lvf``).
   * - R9
     - Without ``destroy`` one ngspice session grows by about 0.5 MB a
       transient.
     - high
     - Decks save only probed nodes and run ``destroy all`` after each point.
       Workers are bounded by free memory.
     - Built: the test ``memory_of_300_transients_stays_flat`` (300
       transients, growth under 2 MB between the 25th and the 300th).
   * - R10
     - The per-transient cost was measured at the cheapest point.
     - low
     - Budgets from per-class costs across the grid.
     - Measured by the first dfrtp_2 tt build of 2026-12-22: 110 transients
       in 161 s of ngspice core time, about 1.4 s each. With windows from the
       cell's own edge the delay decks cost 0.39 s a transient at two
       workers and 0.37 s at eight, model loads included (see F1).
   * - R11
     - A chance miss of the sigma check cannot be cleared with fixed seeds.
     - medium
     - 800 check samples, ``make sigma-check`` outside CI with its digest.
     - Not built (``plan:sigma-check``).

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A Monte Carlo setup search applies the 10% pushout limit to the
       nominal settled delay. For dfrtp_2 (218 ps mean, 7.2 ps sigma) a
       sample at +2 sigma is allowed 3% and one at -2 sigma 18%, so clock to Q
       spread leaks into setup sigma.
     - high
     - Each sample's settled delay is measured after ``reset`` with early
       data, and the limit applies to it. Recovery and latch setup likewise.
     - Built for the flip-flop rules: ``each_sample_is_judged_against_its_own_settled_delay``
       in ``src/search.rs``; the settled transient of every sample in the
       run records (``reports/constraints_tt.md``, Local sigma).
   * - S2
     - A clock-gate setup or a minimum pulse width passes with an output that
       resolves late near the metastable point.
     - medium
     - Where the output must switch, its delay must also be within 10% of
       its settled value.
     - For a flip-flop's pulse widths: the arrival rule against each
       sample's own settled delay (``src/search.rs``, doc Constraints and
       pulse widths). The clock-gate rows wait for dlclkp_4
       (``plan:review:S2``).
   * - S3
     - Eight sigma check points leave whole cells and most arcs unchecked.
     - medium
     - One off-grid check point for every delay arc and every constraint type
       of every cell, pulse width included.
     - For dfrtp_2, ``make sigma-check`` of 2026-12-23: two points for each
       delay arc and one off the sigma grid for setup, hold, recovery,
       removal and each pulse width, 21 rows, all passing
       (``reports/sigma_check.md``). The other cells wait for their issues
       (``plan:review:S3``).

Review of the amendments
------------------------

The amendments under review were the transient time step rule (A4), one
transient per grid point (A5), and the rules written for S1 to S3 (A1 to A3).
The reviewer ran ngspice 45 decks of its own on dfrtp_2, dlxtp_1 and dlclkp_4
at tt and tt_mm. It found no fault in A5 or in A1's method (data 2 ns ahead of
the edge gave a settled delay within 0.25% of 5 ns ahead). It did not check the
output resistance estimate of the other five cells or the cost of constraint
searches under A4.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - Under the time step rule a dfrtp_2 CLK to Q transient took 0.09 s to
       2.45 s, mean 0.43 s over the 16 sigma-grid points, against the plan's
       0.103 s. The slice's 3,200 Monte Carlo transients of that arc then take
       23 min on one core, which brings the CI estimate to at least 53 of its
       60 minutes (computed from the simulated mean). The 25 kOhm settle resistance is several times the
       3.3 kOhm and 1.6 kOhm that the kit's slopes imply.
     - high
     - Tighter settle windows from a measured output resistance, a ceiling
       chosen from the error survey, per-item costs measured again, and the
       budget restated.
     - Windows from the cell's own edge (doc Measurement, Windows): in the
       dfrtp_2 tt builds of 2026-12-22 from an empty cache the delay decks
       cost 38.1 s of ngspice core time for 98 transients at two workers
       (0.39 s each) and 36.1 s at eight (0.37 s), model loads included,
       against the plan's restated 0.45 s. The ceiling rule stands, with the
       edge now measured.
   * - F2
     - Clock-gate setup and hold and min_pulse_width still compare pushout
       with the nominal delay under Monte Carlo. In 400 tt_mm samples of
       dfrtp_2 CLK to Q rise (10 ps, 4.32 fF) three settled above 1.1 times
       the nominal 206.9 ps, so a pulse-width search in those samples never
       passes and drops the cell.
     - medium
     - Each sample's own settled delay serves every row with a pushout
       limit, pulse width and clock gate included.
     - Not built (``plan:review:S2``).
   * - F3
     - Computed from the plan's per-item costs: one check point for every
       delay arc and constraint type (13 plus 24) at 800 samples costs about
       4.3 h on one core, against 46 min for
       eight points, and the chance of a sampling-only miss rises to about
       5% if every table is compared at every point.
     - medium
     - State which tables are compared at each point and restate the budget
       and the miss chance, or raise the check's samples.
     - Not built (``plan:review:S3``).
   * - F4
     - Computed from the plan's per-item costs: measuring each sample's
       settled delay adds about 30,400 transients (35 min on one core) that
       the budget does not hold.
     - low
     - Add them to the constraint LVF rows.
     - Fixed in the plan's restated budget; the settled transients are in
       the constraint sigma's costs (``reports/constraints_tt.md``).

Review of the cost amendment
----------------------------

The findings of the plan's review of its cost amendment, with what covers each
here.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - dfrtp_2 CLK to Q rise at 1.5 ns and 0.5 fF: a Monte Carlo window of
       1.5 delays plus two transitions, counted from the start of the clock
       edge, closes before Q settles at five of the sixteen sigma-grid
       points.
     - high
     - Windows count from the end of the input ramp, and no edge starts
       before the previous ramp has ended.
     - Every window counts from the end of its step's last ramp (doc
       Measurement, Windows), the timeline test of ``src/deck.rs`` asserts
       that an edge moves time to its ramp's end, and
       ``sigma_point_with_the_slowest_clock_settles`` in
       ``tests/ngspice.rs`` runs the Monte Carlo deck at 1.5 ns.
   * - M2
     - dfrtp_2 setup at tt, 4.32 fF: an arrival 0.1 ps above the metastable
       point captures but crosses 50% at 381 ps against a 392 ps window, so a
       search step there would be an error.
     - high
     - A search step is classified by its pass rule alone, and an unsettled
       output is a failing arrival.
     - ``a_late_capture_fails_rather_than_errs`` in ``src/search.rs``.
   * - M3
     - Search steps cost 0.151 s and 0.308 s at a 2 ps ceiling, not 0.1 s,
       which puts the CI estimate at 51 to 76 minutes on 2 cores.
     - high
     - Budget at 0.27 s a step, secant searches, searches at tt only in the
       slice, costs measured at two workers.
     - ``tools/check.sh`` prints each step's wall time, and the run summary
       of every fragment gives transients, core time and model loads apart
       (doc Constraints and pulse widths, Costs).
   * - M4
     - 200 library samples against 800 check samples lose some arc's sigma to
       sampling alone in about 27% of builds.
     - high
     - 400 library samples and 1600 check samples.
     - The sample counts of ``statistics.toml`` and ``make sigma-check``,
       for the delay arcs and, since 2026-12-23, for setup, hold, recovery
       and removal and, in the run of 2026-12-23 that followed the pulse
       widths' own sigma axis, for each pulse width
       (``reports/sigma_check.md``).
   * - M5
     - Packing several arrivals into one transient makes seven halving
       arrivals into twelve and saves no simulated time.
     - medium
     - One arrival a transient; simulated time and the search are the levers.
     - Every round deck holds one transient a step (``run_round`` in
       ``src/constraint.rs``).

Review of the constraint-cost amendment
---------------------------------------

The plan's constraint-cost amendment (a step ceiling chosen by survey,
Monte Carlo searches placed on the nominal curve, the kit's constraint points
in every grid, and kept captures judged over the whole window) went to one
reviewer with the specification and the plan, who worked by reading on the
setup pushout curve of M2. The reviewer also checked that a 0.1 ps delay
shift from a coarser ceiling moves a constraint by about 0.05 ps.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - Nine-point constraint axes give 81 points a table and 513 searches a
       corner for dfrtp_2, about 2.7 core-hours over five corners at 14
       steps of 0.27 s, where the budget still counted 3 by 3 tables.
     - high
     - The budget counts the nine-point axes per cell.
     - ``a_written_axis_holds_every_kit_index`` in ``src/montecarlo.rs``
       builds the axes from the kit's table; the library and slice run
       summaries give the searches, transients and core time of each corner
       (doc Constraints and pulse widths, Costs).
   * - N2
     - sdfxtp_1 with SCE searched for both stored levels needs 6,570 nominal
       searches over five corners, about 35 core-hours at 10 transients of
       0.22 s.
     - medium
     - Costs per cell, one sigma-check point per constraint type, and a cell
       above 12 core-hours leaves its check to the following issue.
     - The per-cell costs of doc Constraints and pulse widths, Costs, from
       the dfrtp_2 runs; the sdfxtp_1 figures wait for that cell
       (``plan:cell:sky130_fd_sc_hd__sdfxtp_1``).
   * - N3
     - On dfrtp_2 setup the pushout follows about tau ln(1 + c/x); a sample
       placed by the slope at the nominal point lands both first steps on one
       side unless it lies within about 2 ps of nominal.
     - medium
     - A sample is placed by inverting the nominal curve fitted from the
       nominal search's steps, starting on the passing side.
     - ``placed_samples_close_within_six_transients``,
       ``a_sample_60_ps_from_nominal_still_closes`` and
       ``a_first_step_outside_the_bracket_falls_back_to_halving`` in
       ``src/search.rs``; ``make search-cost`` (``reports/search_cost_tt.md``)
       and the constraint row of ``make bench``.
   * - N4
     - edfxtp_1 DE setup with Q held: a master near its metastable point can
       lift Q toward mid-rail and keep it under 0.9 V, which a rule of never
       crossing 50% passes.
     - medium
     - Removal, and every edge whose correct capture leaves Q where it was,
       pass only when Q stays within 10% of its old rail for the whole window.
     - ``a_kept_output_must_stay_near_its_rail_for_the_whole_window`` in
       ``src/search.rs`` (a 0.19 V peak fails, 0.17 V passes, 0.6 V fails);
       dfrtp_2's removal tables were rebuilt on the rule.
   * - N5
     - A pulse-width or clock-gate step passes once Q settles inside its
       window, so a Q 38% late would pass.
     - medium
     - Both rows bound the delay at 10% above its settled value.
     - The flip-flop pulse width takes the arrive rule
       (``flip_flop_rules_and_the_kinds_not_built`` and
       ``setup_passes_within_ten_percent`` in ``src/search.rs``); the
       clock-gate row waits for dlclkp_4 (``plan:review:S2``).

Review of the search placement
------------------------------

The searches as built for the constraint-cost amendment (the 5 ps ceiling,
the two waves of the nominal search, Monte Carlo searches placed on the
nominal curve, the grids from the kit's tables, and one pool of workers) went
to one reviewer with the specification, the plan and a statement of the
change, who worked by reading and by hand calculation.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A keep curve takes the log of the distance from an edge half a
       resolution under the nominal result, which a bracket narrower than
       that would put below the last failing step; an arrival's far passing
       end reads a pushout of 0.04 ps, which the step ceiling can make
       negative.
     - medium
     - Held as built: a removal reference is a halving search, whose last
       bracket is wider than half a resolution; a keep curve takes only
       captures below its edge, every curve drops pushouts under 5% of the
       limit, and a pushout of zero or less reads nothing.
     - ``curves_keep_monotone_steps_and_read_in_the_log_of_the_pushout`` in
       ``src/search.rs``.
   * - R2
     - A transient priced at 0.07 s leaves out the model load of every
       session of every round; the slice gave no step times at two workers,
       and recovery's 11 by 11 table makes 553 searches a corner, not 513.
     - medium
     - Costs stated with model loads, apart and included, and the slice
       measured at two workers.
     - The run summaries and doc Constraints and pulse widths, Costs; the
       step times that ``.ci/run`` prints.
   * - R3
     - Constraint sigma on table corners alone, with sigma growing as the
       quadrature of a fixed part and a part in proportion to the
       transition (6.7 ps at 0.01 ns, 88 ps at 1.5 ns for removal), is
       overstated by 21% to 31% at 0.053 ns to 0.282 ns by bilinear
       interpolation, and a check point at (0.8 ns, 0.8 ns) would not see it.
     - medium
     - A 4 by 4 sigma subset and a check point below 0.3 ns.
     - Built as a 3 by 3 subset, the kit's 0.01 ns, 0.5 ns and 1.5 ns on
       both axes (``[constraint.library]`` in ``statistics.toml``), with the
       sigma check at (0.25 ns, 1.0 ns) on every constraint table; the
       check's result is in ``reports/sigma_check.md``. A 4 by 4 subset was
       not built.
   * - R4
     - The far corner of a table, a sigma point, was a second-wave search
       whose steps cluster within about 1 ps of its limit, so a sample's
       curve there rests on extrapolation.
     - medium
     - The far corner of every table is searched in the first wave.
     - ``the_first_row_and_column_place_the_rest_of_a_table`` in
       ``src/constraint.rs``.
   * - R5
     - A removal sample 3 sigma out at the 88 ps point can take 22 steps by
       doubling widening, eight estimates and halving, near the cap of 24.
     - low
     - Widening grows fourfold, estimates stop after six, and the records
       give the most steps one sample took.
     - ``samples_hundreds_of_picoseconds_out_close_within_the_cap`` in
       ``src/search.rs``; the most-steps column of the sigma record and of
       ``reports/search_cost_tt.md``.
   * - R6
     - The 5 ps ceiling was surveyed on dfrtp_2 at tt alone; faster cells and
       ff have quicker edges, where 5 ps is several times the edge rule.
     - low
     - Survey again on the first cell with quicker edges and at ff.
     - *Not built*: ``plan:review:R6``.
   * - R7
     - The nominal result and each sample's are passing ends of 0.5 ps
       brackets, so the record's mean shift is off by up to 0.25 ps.
     - low
     - Stated in the record's text; the mean shift is written to no library.
     - The sigma section of the constraint run record.

The reviewer also found sound the closing steps (a bracket always closes
under 0.5 ps and the floor of three transients holds), the first arrival step
at 0.8 of the limit, every rule of the search, the independence of the check's
seeds, the nine- and eleven-point axes, and the first-wave bracket for ramps
up to 1.5 ns.

Review of the window rules
--------------------------

The windows as built (edge decks, the settled band, the time step from the
measured edge, reset-prepared clock arcs and split decks) went to one reviewer
with the specification and the plan. It ran its own ngspice decks for all six
cells at tt, ss, sf, fs and ff, matched the product's tt edge deck within
0.1 ps, and found no window that closed before its output settled. It did not
run a 1.5 ns input, dlclkp_4's GATE lead, edfxtp_1's DE or sdfxtp_1's SCE
leads, dlclkp_4 and dlxtp_1 at fs and ff, dfbbn_1's CLK_N loads, Monte Carlo
windows, the product's runner or signoff.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - With edge figures taken at two loads, the end-band line under-read
       dfbbn_1's SET_B to Q_N at sf by 19.6% at 7.5 fF, leaving 0.9 ps of the
       1.2 margin, and dfrtp_2's RESET_B to Q at sf by 17.6% at 12.694 fF.
     - medium
     - The edge deck adds the middle grid load, and each figure is linear
       between three loads.
     - Built: ``edge_deck`` in ``src/deck.rs`` and the three-load test of
       ``src/window.rs``; dfrtp_2's CLK to Q lines at tt under-read by at most
       3% (doc Measurement, Windows). Other cells and corners are not built.
   * - W2
     - A step that names no output level gets the short window, so a D step
       of dlxtp_1 with GATE high, which moves Q (4975 ps to settle at
       160 fF), would be sized at 186.5 ps and go unchecked where no measured
       edge follows.
     - medium
     - Every step that names no output level is checked to leave every
       output at its level. Checking each step against the cell's function
       comes with dlxtp_1.
     - Built in part: the hold check and its test
       ``a_step_that_names_no_level_must_hold_the_output`` in
       ``src/measure.rs``. The function check is not built
       (``plan:review:W2``).
   * - W3
     - On dfrtp_2 RESET_B to Q at tt and 0.5 fF, Q entered the settled band
       at 183.5 ps after the ramp, left it again (9.5 mV) and stayed inside
       only from 208.5 ps, while the edge deck read the first entry.
     - low
     - The edge deck reads the last entry into each band within the window.
     - Built: ``meas ... cross=last`` in the edge deck, now 209.3 ps at that
       point, and the edge-line tests of ``src/measure.rs``.


Review of the local sigma as built
----------------------------------

The Monte Carlo decks of dfrtp_2's delay arcs as first built (windows from the
nominal result with the nominal window as a floor, seeds written as words,
the slowest side state of RESET_B to Q at each point, a 4 by 4 sigma grid
with one check point at the sixth index, and the same-seed deck with its
mixing fault) went to one reviewer with the specification and the plan. It
ran its own ngspice decks at tt and tt_mm with up to 500 seeds. It found the
window rule, the seeds, their ranges and the slice's reproducibility sound,
and confirmed the 73.7 ps sigma of CLK to Q at the 1.5 ns index: 75.0 ps over
200 samples, correlated 0.982 with the DC switching point of the clock input
stage, whose sigma is 37.4 mV. It did not run the product's code, the
constraint arcs or any other cell.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W4
     - RESET_B to Q misses the check at the sixth index by construction, not
       by sampling: with the same 100 seeds at every point, bilinear
       interpolation of the 4 by 4 grid reads cell_fall 15.8% and
       fall_transition 16.3% above the direct value there, and a left-out
       arc held to the same grid can never pass.
     - high
     - The sigma grid gains the sixth index on both axes (5 by 5), and the
       check moves to points off the new grid.
     - Built: ``sigma_grid`` in ``statistics.toml`` and the check of
       ``make sigma-check`` (doc Local sigma and LVF).
   * - W5
     - At 1.5 ns and 4.32 fF the slowest-delay state of RESET_B to Q (CLK
       high) has a bimodal fall transition with 13.6 ps sigma, while the
       table's nominal transition comes from CLK low, whose own sigma is
       2.04 ps; the order of the two states also flips under mismatch.
     - medium
     - Every side state runs in each sample, and each sample keeps its
       largest delay and largest transition, each on its own, as the
       nominal table does.
     - Built: ``reduce`` in ``src/montecarlo.rs`` and its test
       ``each_sample_keeps_its_largest_side_state``.
   * - W6
     - The mixing fault moved the sigma of the seeds 100000000 on by +5.3%,
       but over 401 sliding windows of 100 seeds the change runs from
       -2.23% to +6.78%, and 20% of them fall within the 1% bound.
     - medium
     - The same-seed check also holds every sample's delay within 0.1 ps of
       the hand deck's; the fault moved 473 of 500 samples by more than
       0.1 ps.
     - Built: ``SAME_SEED_SAMPLE`` in ``src/judge/same_seed.rs``, the hand deck's
       per-sample lines, and the mixing fault's entry in
       ``signoff/slice.toml``.
   * - W7
     - The one check point lies where CLK to Q interpolates best; at the
       fourth index of both axes the errors are +7.1% (cell_rise) and
       +16.5% (rise_transition, passing on the 1 ps floor).
     - low
     - A second check point for every delay arc at the fourth index.
     - Built: two ``check_point`` entries in ``statistics.toml``.

Constraint searches
-------------------

The reviewer ran its own searches on dfrtp_2 at tt with the plain netlist,
4.32 fF on Q and a 2 ps step ceiling.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - Bilinear interpolation of the shipped 3 by 3 grid misses the off-grid
       bound at 8 of 24 points: recovery at all four (-100.3 ps direct against
       -68.0 ps at 0.25 ns and 0.25 ns), setup rise at (1.0, 0.25) by -9.1 ps
       against 3.4 ps and hold rise at (1.0, 0.25) by +9.3 ps against 3.2 ps.
       A 5 by 5 grid still misses 8 of 18 new points; the kit's 7-point grid
       passes 11 of 12.
     - high
     - The mixed points (1.0, 0.25) and (0.25, 1.0) join the off-grid check,
       and every constraint and pulse-width table moves to the kit's 7-point
       delay transitions on both axes. There only recovery misses, by +8.7 ps
       against 4.7 ps at (1.0, 1.0), and it is left out of the library and
       listed.
     - Built: ``added_ns``, ``[[constraint.table]]``, ``off_grid`` and
       ``[[constraint.left_out]]`` in ``statistics.toml``, ``ogsigma
       off-grid`` on the slice and ``ogsigma off-grid-report`` in CI.
       Recovery passed once its table took 0.75 ns and 0.87 ns of its own
       (``make off-grid`` of 2026-12-23) and is back in the library.
   * - C2
     - The Monte Carlo secant with a halving after every step that did not
       halve the bracket took 7.6 to 11.4 steps over six sigma points against
       9 for halving alone, because each secant lands just on the passing
       side.
     - medium
     - That halving rule is dropped; a secant point outside the bracket or a
       missing margin still falls back to halving, and the Illinois weighting
       stays.
     - Built: ``Secant`` in ``src/search.rs`` and its test
       ``a_secant_that_keeps_an_end_twice_halves_its_margin``.
   * - C3
     - Costs above the plan's: nominal searches 14 to 16 steps plus the
       settled transient, 0.36 s a step, and a model load of 3.8 s a session
       each round; the slice's setup and hold sigma with the 7-point grid would
       break the 45-minute budget.
     - medium
     - Costs restated from the runs (doc Constraints and pulse widths,
       Costs); nominal rounds split into ranges of at least 48 steps; the slice holds
       removal alone, with its sigma at two points.
     - The step times that ``.ci/run`` prints.
   * - C4
     - A triangle pulse narrower than its ramp turns on its peak voltage at
       0.5 ns and 1.5 ns: a 132 ps CLK high pulse at 1.5 ns peaks at 0.947 V
       and captures, 113 ps at 0.941 V does not, so the width moves 2.8 ps a
       millivolt, and a pulse 30% short of the table still captures. The kit's
       tables at 0.5 ns and 1.5 ns are the full ramp, t/0.6.
     - medium
     - A pulse must reach the rail: a width below its full ramp is a failing
       arrival and is not run, so the table holds the full ramp where the
       cell needs less, as the kit's does.
     - Built: the pulse rule in ``run_tasks`` (``src/constraint.rs``) and
       signoff's pulse-width items of dfrtp_2.
   * - C5
     - At 27 C one removal step aborted with a time step too small, but only
       when one given hold step ran before it in the same session; it ran
       alone without error, and about 4000 more transients at 25 C gave no
       abort.
     - medium
     - Not fixed: an aborted transient fails its round and the build, which
       is no silent pass; a retry alone in a fresh session is the proposed
       fix.
     - *Not built*: ``plan:search-retry``.

The reviewer also worked through the hold and removal keep rule (false passes
only within about 0.4 ps of the metastable point), the settled delay as the
window's basis, both ends of every nominal bracket at all 54 grid and 78
off-grid searches, setup plus hold at every grid point (at least 2.5 ps), and
the reproducibility of a Monte Carlo sample across sessions, and found them
sound. Signoff's ``arcs`` check later showed the keep rule optimistic for hold,
because a Q that already holds the old D does not show a disturbed capture,
and hold moved to the capture rule (doc Constraints and pulse widths, Pass
rules).

Review of the search-cost repair
--------------------------------

The Monte Carlo search-cost repair (settled transients shared along a table
row, a sample's row searched in stages and placed by its own closed points, a
closing resolution that grows with the slower ramp, and the removal search's
widening and lead) went to one reviewer with the specification, the plan and
a statement of the change. The reviewer ran ngspice 45 decks of its own at tt
with 1.7 fF on the output (dlxtp_1, sdfxtp_1 and edfxtp_1) and small models of
the search's rounds and steps. The change as reviewed chained every point of a
row and keyed the settled delay by check and related transition only.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1
     - dlxtp_1 setup_falling is judged against its transparent D to Q delay,
       which D's own transition moves: rise 221.6 ps at 0.01 ns and 268.2 ps
       at 0.5 ns, fall 146.1 ps and 293.7 ps. A shared 0.01 ns value puts the
       limit below the transparent delay at 7 of 10 measured points, so no
       arrival passes.
     - high
     - A settled delay is shared only where it is timed from the related
       pin; one timed from the constrained pin is measured for each point.
     - ``Checker::shares_settled`` and the
       ``a_row_waits_on_its_quicker_ramps_in_either_order`` unit case
       (``src/constraint.rs``); the latch rule itself waits for dlxtp_1
       (``plan:cell:sky130_fd_sc_hd__dlxtp_1``).
   * - K2
     - SCE of sdfxtp_1 and DE of edfxtp_1 are searched for both stored
       levels; settled CLK to Q of edfxtp_1 is 154.5 ps rising and 234.6 ps
       falling, so one shared value gives the other level a limit below its
       own settled delay or a 67% pushout.
     - high
     - The stored level is part of the key.
     - The same unit case (two stored levels, two groups); both cells wait
       for their issues.
   * - K3
     - A full chain of a 5-point row at 400 samples takes about 36 rounds
       instead of 19, and 370 model loads instead of 156, about 13
       core-hours over 52 tables.
     - medium
     - Three stages whatever the row's length: the quickest point, then the
       middle ones from it, then the slowest from the nearest two.
     - ``waits_on`` in the same unit case; the bench rows have three points,
       where three stages are the whole chain.
   * - K4
     - The 1% comparison of ``make search-cost`` on the same 50 samples has a
       chance spread of about 1% where sigma is 2 ps to 3 ps: at 3 ps a sound
       search fails it about 11% of the time.
     - low
     - Not fixed: the comparison is the repair's own criterion and is not
       eased; the Constraints and pulse widths document says how little a
       pass at those points shows. A resolution of 2 ps a nanosecond then
       missed it at removal (0.01 ns, 1.5 ns), +1.03% at 3 ps, and the rule
       was halved to 1 ps a nanosecond rather than the bound widened.
     - ``reports/search_cost_tt.md``.
   * - K5
     - A passing end lies on average r/4 to r/2 past the edge, 0.6 ps to
       1.1 ps at a 3 ps resolution, near the 1.3 ps standard error of a mean
       shift, and varies across a table.
     - low
     - Mean shifts are taken from bracket middles.
     - ``bracket`` and ``reduce_samples`` (``src/constraint.rs``); the
       Local sigma section of the run record.
   * - K6
     - A row whose quicker point ends in an error leaves the later points
       waiting.
     - low
     - None needed: a failed search or settled transient fails its study at
       once, and a study whose waiting searches can never start is an error
       naming the study.
     - ``run_tasks`` (``src/constraint.rs``).
   * - K7
     - The removal lead, applied after halving steps, could step past a
       known passing end; with halving as the estimate step a boundary 211 ps
       to 850 ps from the first step took up to 29 steps.
     - low
     - The lead counts only placed closing steps, resets on any other, and
       never passes the middle of the bracket.
     - ``a_keep_search_that_creeps_doubles_its_lead`` and
       ``keep_samples_hundreds_of_picoseconds_out_close_within_the_cap``
       (``src/search.rs``).
   * - K8
     - A pulse-width point has no row to share its settled transient with,
       so it costs about 4.3 transients a sample, and dfrtp_2's 57 pulse
       points raise the library's mean above 3.5.
     - low
     - Not fixed: a pulse's settled delay follows from its own transition.
     - ``plan:search-cost:targets``; the CLK high pulse row of
       ``make search-cost`` (4.86).

The reviewer also found sound the sharing for the flip-flop and clock-gate
rules, whose delays are timed from the related pin, the resolution's effect on
sigma (at most 0.06% for r/sigma at most 2/17), on interpolated samples and on
the 1600-sample check, the pulse widths' bends (near 0.106 ns for dlxtp_1,
where the resolution stays 0.5 ps), the stage order (no cycles; placement
chooses only the first step) and the cap for boundaries within 210 ps of the
first step.

Review of the constraint sigma amendment
----------------------------------------

Independent runs of 200 to 300 samples found dfrtp_2's setup and hold sigma
13% to 50% high between the points of the 3 by 3 constraint sigma tables,
because a bilinear table of sigmas reads a quadrature high. The first
amendment took a subset of the nominal axes chosen by a survey, and one
reviewer found P1 to P5 in it. The amendment as built writes each constraint
sigma table on its nominal axes from every sample's own interpolated
constraint at 5 by 5 measured points, and a second reviewer found Q1 to Q5 in
that form. Both reviewers had the specification and the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - Measured points (0.01, 0.0531329, 0.1224745, 1.5) ns leave one
       interval from 0.1224745 ns to 1.5 ns, where a quadrature of two ramp
       terms reads 18% to 22% high at (0.2823108, 0.2823108) ns and
       (0.5, 0.5) ns.
     - high
     - The measured points keep the kit's 0.5 ns:
       (0.01, 0.0531329, 0.1224745, 0.5, 1.5) ns on each axis, and the table
       is written on the nominal axes.
     - ``[constraint.library]`` in ``statistics.toml``; the sigma check's
       point (0.8 ns, 0.8 ns) of every constraint type.
   * - P2
     - At 400 library samples against 1600 a check point whose
       interpolation error is 7.5% keeps 1.9 spreads of the 15% bound, so a
       sound build loses some arc's sigma in 36% to 58% of builds.
     - high
     - The sigma-check report gives each row's distance along each axis to
       the nearest measured point, and a miss is cleared by measuring more
       points, never by a second seed.
     - The *from measured* column of ``reports/sigma_check.md``
       (``report_reads_back``, ``constraint_rows_read_back_in_their_own_table``
       in ``src/judge/sigma_report.rs``).
   * - P3
     - At 231 s a sigma point and 930 s a check search the six cells come to
       about 140 core-hours, and sdfxtp_1 and dfbbn_1 each outlast a
       300-minute session on 8 cores.
     - medium
     - The search-cost repair came first, and a cell's sigma build may run
       across sessions on the deck cache.
     - ``make search-cost`` (``reports/search_cost_tt.md``) and the run
       figures of the rebuild in the Constraints and pulse widths document
       (Costs).
   * - P4
     - A cell whose sigma check waits for a later session lands a library
       whose one report digest no longer matches, so CI fails.
     - medium
     - The sigma-check report holds one record a cell, keyed by the sha256
       of that cell's group, which merging copies from the cell's fragment.
       ``sigma-report`` fails when a cell carries sigma tables and has no
       record, when a record's digest is not its cell's, and when a record
       names a cell that the library lacks. The off-grid report follows the
       same rule.
     - ``each_cell_is_held_to_its_own_record`` and
       ``cell_the_report_never_names_is_read_too``
       (``src/judge/sigma_report.rs``),
       ``committed_report_must_match_its_library_and_pass``
       (``src/judge/off_grid.rs``), and CI's report steps.
   * - P5
     - The worst-point error of a 100-sample survey scatters by 0.11 to 0.26
       of the bound between seed sets, and keeping the smallest of many
       passing subsets picks one whose true worst misses 13% to 16% of the
       time.
     - medium
     - No survey: the measured points come from the independent runs, and
       the check points lie where the tables are weakest.
     - The sigma check's two points a constraint type and one a pulse width
       (``check_points`` and ``[[constraint.pulse_check]]``).
   * - Q1
     - dfrtp_2's CLK high pulse bends near 0.102 ns. Interpolating each
       sample between 0.0531329 ns (5 ps) and 0.1224745 ns (every sample on
       the rail) reads 2.3 ps at 0.09 ns, where every sample is held by its
       capture (5 ps).
     - high
     - A pulse width is measured at every point of its 19-point axis and
       never interpolated.
     - ``measured_tables`` leaves pulse widths out
       (``src/constraint_sigma.rs``); the sigma check's point inside each
       pulse width's bend (0.057 ns CLK high, 0.085 ns CLK low, 0.21 ns
       RESET_B low).
   * - Q2
     - SCE setup rise of sdfxtp_1 at 0.2823108 ns, one stored level falling
       from 60 ps to 40 ps and the other rising from 40 ps to 60 ps with an
       8 ps offset a sample: the larger taken before interpolation writes
       5.77 ps against 6.67 ps (13.4% low).
     - medium
     - Each pairing is interpolated for each sample, and the larger is taken
       at the written entry.
     - ``the_larger_pairing_is_taken_sample_by_sample_after_interpolation``
       (``src/constraint_sigma.rs``, both orders). The build of sdfxtp_1
       hands SCE's two pairings to it (``characterise``); its library sigma
       is not written yet (``plan:lvf:sky130_fd_sc_hd__sdfxtp_1``), and DE
       waits for ``plan:cell:sky130_fd_sc_hd__edfxtp_1``.
   * - Q3
     - 56 of 81 entries are interpolated, yet the slice measured setup and
       hold at separate points and the hand deck checks a measured point,
       so reverting to interpolated sigmas changed no figure of CI.
     - medium
     - The slice measures setup rise and hold rise as a 2 by 2 block at
       0.1224745 ns and 0.5 ns, written 3 by 3, and ``make same-seed``
       searches (0.2823108 ns, 0.2823108 ns) of setup rise directly over the
       same 50 seeds, within 5%.
     - CI's same-seed step and
       ``correlated_samples_give_the_linear_sigma_and_opposed_ones_none``
       (``src/constraint_sigma.rs``).
   * - Q4
     - Across a measured span of 0.5 ns to 1.5 ns the curvature of recovery
       would put about 15 ps of the nominal curve's own interpolation error
       into a mean shift at 0.8 ns.
     - low
     - The mean shift at a written entry is the mean of each sample's
       interpolated bracket middle less the nominal middles interpolated
       alike.
     - ``the_written_table_lies_on_the_nominal_axes_within_the_measured_span``
       (``src/constraint_sigma.rs``); the *Written sigma* tables of the run
       record.
   * - Q5
     - OpenSTA 3.1 looks constraint sigma up under a misspelled group name,
       so its statistical mode gives every setup and hold check no sigma.
     - low
     - The readers of the written constraint sigma are ogsigma's own lookup
       and any timer that follows Liberty's names; the tool's fault stays
       listed.
     - ``plan:lvf:opensta-constraint-sigma``.

Departures in the sdfxtp_1 build
--------------------------------

No reviewer was sent for these; they follow the plan's rules for a new cell
and are written down here so that a later review can read them. Each has
unit cases in the file named.

.. list-table::
   :header-rows: 1

   * - departure
     - why
     - cases
   * - A calibration deck whose output does not settle in its windows runs
       again with them doubled, at most twice (Measurement, Windows).
     - sdfxtp_1's _1 output stage did not settle within 5.07 ns at 0.163 pF
       at ss and sf, and the build failed there. A deck that settles at once
       is the same text as before, so dfrtp_2's cache holds.
     - ``only_a_failed_settling_measurement_is_unsettled``
       (``src/measure.rs``), ``a_widened_calibration_deck_doubles_each_window``
       (``tests/decks.rs``).
   * - A table searched in several pairings names each (``pairing`` in the
       cell file), and the table, the off-grid comparison and the sigma check
       keep the larger at each point or for each sample.
     - The plan's select-pin rule; the run record names the pairing that
       gave each entry.
     - ``pairings_are_named_and_distinct`` (``src/cell.rs``),
       ``a_select_pin_table_keeps_the_larger_pairing_at_each_point_in_either_order``
       (``src/constraint.rs``),
       ``a_select_pin_keeps_its_larger_pairing_in_either_order``
       (``src/judge/off_grid.rs``),
       ``the_check_takes_each_sample_s_larger_pairing_in_either_order``
       (``src/judge/sigma_check.rs``).
   * - The sigma check holds one pin of a timing type that lies on several,
       named in ``[[constraint.check_pin]]``; a type on several pins with no
       entry is an error.
     - The plan puts the check on the pin whose rule is newest (SCE).
     - ``a_type_on_several_pins_needs_its_checked_pin``
       (``src/judge/sigma_check.rs``).
   * - The CI slice takes sdfxtp_1 at tt alone, its delay arc with no sigma
       and SCE's nominal setup and hold on the kit's 3 by 3 axes
       (``[[constraint.slice.cell]]``); the slice's libraries at ff, ss, fs
       and sf leave the cell out, listed in ``signoff/pending``. dfrtp_2's
       delay sigma in the slice keeps the corners of the nominal grid
       (``slice_sigma_grid``).
     - CI's 45 minutes at 2 workers: the cell at the five corners took
       651.9 s of the slice's wall time at ``JOBS=2``, after dfrtp_2's
       1081.7 s (a run of ``make slice`` on cores 0 and 1 from an empty
       cache, 2026-12-24), and the corners' delay decks, 2 s a
       transient over eight side states, ran again in the signoff fault that
       swaps fs and sf. The committed libraries hold sdfxtp_1 at every
       corner, and CI's signoff of them judges it there. ``make same-seed``
       runs its own deck at the slice's first point, so no CI figure reads
       the dropped sigma points.
     - ``the_slice_keeps_its_own_sigma_grid_and_narrows_its_cells``
       (``src/montecarlo.rs``).

Faults found after review
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - dfrtp_2 recovery, tt, 10 ps: after a clock pulse in reset, Q took
       252.3 ps against a 227.8 ps limit at the written -99.7 ps.
     - optimistic table
     - Searched from both clock histories, larger kept.
     - ``tests/recovery_history.rs``
   * - X2
     - sdfxtp_1 hold of D rising, tt, 10 ps: written -31.61 ps; with D settled
       the limit is -43.80 ps. The preparation's D edge lay one window before.
     - pessimistic table
     - A data pin's preparation edge held 1 ns.
     - ``tests/hold_settled.rs``
