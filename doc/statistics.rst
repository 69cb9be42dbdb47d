Local sigma and LVF
==================

Variation model
---------------

A delay is written as a nominal value plus a global term and a local term,
after S. K. Saha, "Process Variability Modeling for VLSI Circuit Simulation"
(NSTI-Nanotech 2011), whose statistical model adds random global and local
deviations to each nominal device parameter. The nominal value is the tt run
with no variation. The global term is the shift at a fixed process corner
(Corners and global spread), the same for every device on a die. The local
term is device mismatch, drawn by Monte Carlo on top of the tt corner with the
kit's ``tt_mm`` section. The two random terms are never merged: the global
shift lives in the libraries of the other corners and in the global-spread
report, and the local sigma lives in the ``ocv_sigma_*`` groups of the tt
library.

No deck loads the kit's process Monte Carlo section ``mc``, and no deck raises
its process switch ``MC_PR_SWITCH``. The kit's own documentation describes its
process Monte Carlo as not supported and its models as not qualified, and a
corner section mixed with process Monte Carlo would count global variation
twice.

Monte Carlo decks
-----------------

A Monte Carlo deck is written from the same template as the nominal delay
deck, with the one ``.lib`` line naming the corner's mismatch section. Its
``.control`` block loops over the samples. Sample i runs ``setseed`` with the
deck's seed plus i, then ``reset``, which parses the circuit again and draws
new mismatch, and then every point of the sigma grid with ``alter`` of the load
and the input PWL vectors, so that every point of a sample sees the same
devices. ``destroy all`` follows each point's measurements. The seeds are
written into the ``foreach`` line as words, because ngspice prints a vector to
six digits and a computed seed of nine digits would be rounded. Each sample
prints its number and seed, and each value its sample, point and probe.

The runner splits the Monte Carlo decks' samples over the workers, in ranges
of at least 25 samples, each an ngspice session cached under the deck hash
and its range; decks run together share the workers rather than each taking
all of them. A split run prints
the same values as a whole one (tested on a four-sample deck run whole and as
two ranges).

The sigma grid keeps the first, third, fifth, sixth and seventh index of the
7 by 7 delay grid (``sigma_grid`` in ``statistics.toml``). The sixth came in
when RESET_B to Q missed the sigma check on the 4 by 4 grid of every other
index (below).

Windows
-------

After a measured edge, a sample's window is 1.5 times the nominal delay plus
twice the nominal transition of the same point and edge, counted from the end
of the input ramp, and never shorter than the nominal window of that edge
(Measurement, Windows). The nominal window is the longer one at heavy loads:
at CLK to Q rise, 10 ps and 0.322 pF the rule gives 5480 ps while Q enters the
settled band 4993 ps after the ramp, and the nominal window is 5992 ps (the
tt tables and edge deck of the dfrtp_2 build of 2026-12-22). At the
1.5 ns index the clock ramp alone lasts 2.5 ns, so a window counted from the
start of the edge (492 ps at 0.5 fF) would close before the ramp ends; a test
runs that point.

Every sample passes the checks of a nominal point: the preparation levels,
the settled state before each edge and the output at the end of each window. A
sample that fails one is an error that names the deck, the sample and its
seed. No sample is dropped or replaced.

Side states
-----------

RESET_B to Q has four side states of CLK and D. Every sample runs all four at
each point, and keeps its largest delay and its largest transition, each on
its own, as the nominal table does over the states. Taking one state chosen
from the nominal run instead was unsound: at 1.5 ns and 4.32 fF the state with
the largest nominal delay (CLK high) has a bimodal fall transition with a
sigma of 13.6 ps, while the table's nominal transition comes from CLK low,
whose own sigma is 2.04 ps, and the order of the two states' delays turns
round under mismatch (doc Design review, W5). The windows of every state come
from the table's nominal delay and transition at the point.

sdfxtp_1's CLK to Q runs the four states of D, SCD and SCE that store each
new level, eight in a transient, and every sample runs all eight by the same
rule. Its nominal states lie within 0.1 ps of each other on the rise and
0.7 ps on the fall at tt and 10 ps (Measurement, Decks), so the rule costs
about four times the transients of one state a sample and buys no sigma
that a sign-off engineer would miss; it is kept so that one rule serves
every arc.

Seeds and sample counts
-----------------------

``statistics.toml`` holds the seeds and sample counts. A deck's seed is its
family's base plus its slot times a stride of 10000, and sample i runs the
seed plus i. The slot is ((cell x 20 + arc) x 10 + corner) x 4 + purpose,
with the cell's place in the file's cell list, the arc's place in its cell
file, the corner's place in ``corners.toml``, and purpose 0 for delay sigma
or 1 for constraint sigma (Constraints and pulse widths).
The library family starts at 100000000 and the check family at 200000000,
which leaves the two families disjoint for six cells. dfrtp_2's CLK to Q deck
at tt starts at seed 100000000 and its RESET_B to Q deck at 100400000.

.. list-table::
   :header-rows: 1

   * - use
     - samples
   * - library
     - 400 for every sigma table
   * - CI slice
     - 100 for CLK to Q, 50 for RESET_B to Q
   * - independent check
     - 1600

A deck of fewer than 2 samples or more than 1600 is refused. The slice's
samples are the first samples of the library's, with the same seeds.

Reduction
---------

The sigma at each point is the sample standard deviation with n - 1 of the
per-sample values. The mean shift, the sample mean less the nominal table
value, is kept in the run record that the build writes beside
each fragment, and ``make lib`` copies the tt record to
``reports/local_sigma_tt.md``. A constraint sigma table is written on its
nominal axes from each sample's constraint interpolated between its measured
points, and its mean shift from each sample's interpolated deviation from the
nominal (Constraints and pulse widths, Tables); ``make lib`` copies that run
record to ``reports/constraints_tt.md``. A select pin's table is searched in
two pairings, one storing each level (SCE of sdfxtp_1): each pairing's samples
are interpolated on their own and the larger is kept for each sample at every
written entry, and the mean shift takes the larger pairing alike, for the
samples' middles and for the nominal middles (review Q2). The sigma check
takes the larger pairing for each sample at its points too, on the select pin
alone where a timing type lies on several pins (``[[constraint.check_pin]]``
in ``statistics.toml``).

Liberty
-------

The tt library carries ``ocv_sigma_cell_rise``, ``ocv_sigma_cell_fall``,
``ocv_sigma_rise_transition`` and ``ocv_sigma_fall_transition`` in each delay
timing group, with ``sigma_type : "early_and_late"``, on their own template
``ogsigma_sigma_5x5``. A comment in each timing group names the Monte Carlo
deck, its SHA-256, the sample count and the first seed. The other corners
carry no sigma groups.

OpenSTA 3.1 reads these groups with no warning (signoff's ``liberty`` check
reads every committed library). A scratch run on a copy of the tt library with
sigma tables set by hand to 3% of the nominal values, on a netlist of two
dfrtp_2 in a chain, showed that OpenSTA applies them when ``sta_pocv_mode`` is
``normal`` before timing: the CLK to Q delay of the second flop went from
0.27855 ns to 0.30318 ns, its nominal value plus three times the sigma that
``report_dcalc`` printed (0.00821 ns). In ``scalar`` mode they have no effect,
in ``skew_normal`` mode they were not used, and setting the mode after a first
``report_checks`` made OpenSTA crash.

Results at tt
-------------

The dfrtp_2 library build of 2026-12-22 (``make lib`` at 7 workers, ngspice
45) ran its two sigma decks, 400 samples on 25 points each, as 6 sessions:
20000 transients in 7049.4 s of ngspice core time (0.352 s a transient,
RESET_B to Q's four side states a transient included) and 1749.5 s of wall
time, most of it one long range of RESET_B to Q; Monte Carlo decks have since
been split over every worker. The slice's sigma decks (100 and 50 samples)
ran 3750 transients in 1085.1 s of core time at 8 workers. The run record is
``reports/local_sigma_tt.md``.

The sigma of CLK to Q grows with the clock transition far more than with the
load: at 0.5 fF the rise delay sigma is 7.1 ps at 10 ps, 17.1 ps at 0.28 ns
and 73.7 ps at 1.5 ns (a delay of 301 ps). Divided by the slope of the 1.5 ns
clock (0.72 V/ns between 0% and 100%), 73.7 ps is about 53 mV of spread in the
point where the clock input stage switches. The design review found the same
figure over 200 samples of its own (75.0 ps), correlated 0.982 with the DC
switching point of that stage, whose sigma is 37.4 mV. Every mean shift lies
within about two standard errors of the mean (sigma over 20 at 400 samples).

Checks
------

A deck typed out by hand in ``tests/cases`` runs CLK to Q rise at 10 ps and
0.5 fF for 100 samples with the library's seeds, prints each sample's delay,
and reduces the sigma in ngspice's own control language. ``make same-seed``,
run by CI, runs the product's deck at that point with the same seeds and fails
unless every sample's delay lies within 0.1 ps of the hand deck's and the two
sigmas agree within 1%. The hand deck includes the kit's whole netlist file
and its own simpler stimulus, while the product deck carries the cell's
subcircuit inline; on 2026-12-22 the samples differed by at most 0.047 ps,
and the sigmas were 6.5712 ps (product) and 6.5726 ps (hand deck), -0.022%.
With the planted fault that raises ``MC_PR_SWITCH`` in the mismatch decks,
the product's sigma was 6.9214 ps (+5.3%). The sigma alone would be a weak
catch, because over other blocks of 100 seeds the fault moves it by -2.2% to
+6.8% (doc Design review, W6), and the per-sample bound is what holds it: the
fault moved 473 of 500 samples by more than 0.1 ps.

A second hand deck, ``tests/cases/dfrtp_2_removal_sigma.sp``, searches the
removal of RESET_B at 10 ps on both pins for 50 samples with the library's
removal seeds. Each sample measures its own settled CLK to Q delay with
RESET_B released 284.5 ps ahead of the clock, and then halves a bracket from
121.41 ps (Q must capture) to 221.41 ps (Q must hold) eleven times, to
0.049 ps, in ngspice's control language, with the pass rule of removal (Q
stays within 10% of the supply until 1.5 settled delays after RESET_B's ramp
ends). ``make same-seed`` runs the product's Monte Carlo search at that point
with the same seeds and sample count. Both report the holding end of a
bracket about the same edge, the product's closed to the search resolution
(0.5 ps) and the hand deck's to 0.049 ps, so a sample's product value may lie
up to 0.5 ps above the hand deck's and up to 0.049 ps below it. The check
fails when any sample lies outside those bounds. They carry no room for the
solver's time steps, because none was measured between the two decks. In the
run of 2026-12-24 (``make same-seed JOBS=2``) the product less the hand deck
ran from -0.0085 ps to +0.4811 ps. A second run of the same decks, printing
every release that the product's searches judged, found none of the 340 on
the wrong side of the hand deck's closed bracket. The means were 171.396 ps (product) and 171.163 ps (hand deck), and
the sigmas 6.6696 ps and 6.6838 ps. The hand deck's ramps carry a breakpoint
at their midpoints, as the product's sources do. A first version without it
put one sample's edge 0.3 ps lower (a scan in 0.1 ps steps of seed 102010026
found the edge between 170.4 ps and 170.5 ps without the breakpoint and
between 170.7 ps and 170.8 ps with it) and left that sample +0.655 ps above
the hand deck's, so a constraint near its metastable point moves by some
tenths of a picosecond when the time steps about its ramps change. The hand
deck checks the rule that a kept output holds, from the history with no clock
edge since reset, which is the pairing that decides removal and the first
pairing that ``make same-seed`` searches. The arrival rule, with its 10%
pushout, is searched by one hand deck, ``tests/cases/sdfxtp_1_hold_settled.sp``:
it halves sdfxtp_1's hold of D rising at (0.01 ns, 0.01 ns) at tt with D
settled for 2 ns, to 0.5 ps, and ``tests/hold_settled.rs`` holds the written
table to the specification's bound of that search. The written entry is the
product's own search at that grid point, and the two read -43.52 ps and
-43.80 ps (2026-12-25), but the test holds them to that bound and not to
1 ps. ``tests/cases/dfrtp_2_recovery_clocked.sp`` applies it to recovery at the written entry of (0.01 ns, 0.01 ns) after a
clock pulse in reset, at every corner (Constraints and pulse widths, Pass
rules), which bounds the table on its optimistic side alone.

A constraint sigma table is written on its nominal axes from each sample's
interpolated constraint (Constraints and pulse widths, Tables), so most of
its entries were never searched. The CI slice measures setup rise of D at
0.1224745 ns and 0.5 ns on both axes and writes the entry at
(0.2823108 ns, 0.2823108 ns) between them. ``make same-seed`` then searches
that entry directly with the slice's 50 seeds and fails unless the slice
library's sigma there lies within 5% of the direct search's. The run of
2026-12-24 (``ogsigma same-seed`` at one worker on the slice of commit
653c7cd) gave 21.8684 ps written against 22.1829 ps searched, -1.42%.
Interpolating the four measured sigmas instead would give 23.4813 ps,
+5.85%, outside the bound, so a writer that interpolated sigmas would fail
this step.

``make sigma-check`` runs every delay arc at each ``check_point`` of
``statistics.toml``, every constraint type at each of ``check_points`` and
each pulse width at its own point of ``[[constraint.pulse_check]]``, with the
check family's seeds and 1600 samples, and compares each sigma table there
with the library's bilinear interpolation in the index values. A delay check
point must lie off the sigma grid in both axes, and a constraint check point
off the table's nominal axes. A check point first runs a nominal transient or
search of its own, which sizes its windows or places its samples. A table
passes when it lies within 15% of the check's sigma or 1 ps, whichever is
larger. Each constraint type is checked at (0.03 ns, 0.03 ns), inside the
first measured interval of both axes, and at (0.8 ns, 0.8 ns), between the
measured 0.5 ns and 1.5 ns where the sigma is largest and inside recovery's
bend along RESET_B. Each pulse width is checked between two of its measured
points where its sigma falls to nothing: CLK high at 0.057 ns, CLK low at
0.085 ns and RESET_B low at 0.21 ns. Every row gives its distance along each
axis to the nearest measured point.

The report, ``reports/sigma_check.md``, holds one record a cell, keyed by
the sha256 of that cell's group in the library it checked, which merging
copies unchanged from the cell's fragment; ``make sigma-check`` puts a cell's
record in and keeps the others. CI fails when the report is missing or does
not parse, when a cell of the library carries sigma tables and has no
record, when a record's digest is not that of its cell's group, when a record
names a cell that the library lacks, when an arc that a record missed still
has sigma tables, or when a sigma table has no row. A cell's sigma groups
therefore land only with its record.

The constraint points were first run against the library of 2026-12-23,
whose constraint sigma lay on the kit's three transitions with the sigmas
interpolated between them (``ogsigma sigma-check`` at 2 and then 3 workers,
2026-12-24). Three of its 15 constraint rows missed, all at
(0.03 ns, 0.03 ns): setup rise 5.170 ps against 3.923 ps checked (+31.8%),
setup fall 6.758 ps against 5.693 ps (+18.7%), and recovery 5.951 ps against
4.598 ps (+29.4%). Against the rebuilt library (``make sigma-check`` at
8 workers from the same runs' cache) every row passes: at
(0.03 ns, 0.03 ns) setup rise 4.172 ps (+6.3%), setup fall 5.842 ps (+2.6%),
hold rise 3.261 ps (+7.1%), hold fall 3.311 ps (-1.5%), recovery 4.824 ps
(+4.9%) and removal 6.609 ps (-4.8%); at (0.8 ns, 0.8 ns) their errors run
from -4.9% (setup fall) to +5.2% (recovery); and the pulse widths lie within
the 1 ps floor (CLK high 3.004 ps against 2.882 ps, CLK low 1.220 ps against
0.769 ps, RESET_B low 1.545 ps against 1.040 ps). The delay rows, run again
in the same runs, repeat the figures of the check of 2026-12-22 below.
Recovery and removal were then searched from both clock histories in reset,
each sample keeping its larger. Against that library every row passes again
(``make sigma-check JOBS=4`` of 2026-12-25, from the cache of the same day's
check runs): recovery 4.063 ps against 3.831 ps (+6.1%) at
(0.03 ns, 0.03 ns) and 74.734 ps against 71.388 ps (+4.7%) at
(0.8 ns, 0.8 ns), and every other row as above, removal among them.
A preparation step that moves D then came to be held 1 ns (Constraints and
pulse widths, Step). Against the library rebuilt with it every row passes
again (``ogsigma sigma-check`` of 2026-12-25 at 4 and then 8 workers on a
build folder of its own, rerun from its cache against the new library): hold
rise 3.301 ps against 3.065 ps checked (+7.7%) at (0.03 ns, 0.03 ns) and
54.850 ps against 55.769 ps (-1.6%) at (0.8 ns, 0.8 ns), CLK low 1.223 ps
against 0.775 ps (bound 1 ps), and every other row as above.

The first build used a 4 by 4 sigma grid and one check point at the sixth
index of both axes (0.650743 ns, 0.109652 pF). CLK to Q passed there, and
RESET_B to Q missed its fall transition sigma by 17.0% (8.267 ps interpolated
against 7.065 ps) and passed its delay sigma at +12.9%. The design review
showed that the miss came from the grid, not from sampling (W4), so the grid
gained the sixth index, RESET_B to Q came to run every side state in each
sample (W5), and the check moved to two points off the new grid (W7). The
check of 2026-12-22 on the rebuilt library (6400 transients, 334 s of wall
time at 8 workers) passed every table:

.. list-table::
   :header-rows: 1

   * - arc
     - table
     - 0.122 ns, 12.7 fF
     - 0.988 ns, 188 fF
   * - CLK to Q
     - ``ocv_sigma_cell_rise``
     - +3.1%
     - -0.7%
   * - CLK to Q
     - ``ocv_sigma_rise_transition``
     - +0.265 ps (+22.1%, within 1 ps)
     - +4.7%
   * - CLK to Q
     - ``ocv_sigma_cell_fall``
     - +6.0%
     - +1.6%
   * - CLK to Q
     - ``ocv_sigma_fall_transition``
     - +0.140 ps (+13.2%)
     - -1.5%
   * - RESET_B to Q
     - ``ocv_sigma_cell_fall``
     - -4.5%
     - +2.4%
   * - RESET_B to Q
     - ``ocv_sigma_fall_transition``
     - -4.7%
     - +2.4%

An arc whose check misses is named in a ``left_out`` list of
``statistics.toml`` with its measured error. Its Monte Carlo deck still runs
and its run record still holds its sigma, but the writer leaves its sigma
groups out, the arc stands on the pending list, and later checks hold it to
the grid that its library deck gives, so the report keeps its rows. No second
seed is tried. No arc is left out now.
