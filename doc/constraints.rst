Constraints and pulse widths
============================

Searches
--------

Setup, hold, recovery, removal and minimum pulse width are found by search.
Every table point is searched on its own between a failing and a passing
arrival, and each step of a search is one transient. An arrival ``x`` is
arranged so that a larger value passes: setup and recovery count how long the
constrained edge leads the clock edge, hold and removal how long it follows
it, and a pulse width is the time between the pulse's two 50% crossings. The
result is the passing end of the closed bracket.

The searches run in rounds. In each round every unfinished search names its
next arrivals, ``ogsigma`` writes one deck per template holding one block per
arrival (one block per sample for Monte Carlo), runs it over the workers, and
hands each search its results. Every round deck is cached under its hash like
any other deck, and its name carries the round (``CELL.CORNER.check.round7``).
Search state lives in ``src/search.rs`` and the deck side in
``src/constraint.rs``.

Each cell describes its checks in its cell file: one ``[[arc.check]]`` per
table, with the start state, the preparation steps, the output level before
the two edges under test and the level expected at the end of the window, and
for a pulse width the edge that Q's delay is measured from.

Step
----

A step runs the preparation steps of its check with 50 ps edges and the
measured internal windows (Measurement, Windows), then the two edges under
test. The earlier of the two starts as the preparation ends. The step ends a
window after the later ramp ends: 1.5 settled delays for a search step, and
for the settled-delay transient the output window measured for that edge at
the step's load. The later ramp is used, not the clock's, because a hold or
removal disturbance starts at the data edge after the clock.

A pulse must reach the rail, so a width below the pulse's full ramp (its
transition over 0.6) counts as a failing arrival and is never run, as in the
kit's own tables. Below that width the pulse would turn back before the rail,
and its result would follow its peak voltage by about 2.8 ps a millivolt at
1.5 ns (design review C4). Where the cell needs less than the full ramp, the
table holds the full ramp to within the search's 0.5 ps; at dfrtp_2's 10 ps
and 23 ps points it needs more.

Every step loads Q with 4.32 fF, the third load index of the kit's delay grid.
The time step ceiling follows the quicker Q edge at that load, as in the delay
decks. Each step prints Q before the first edge, Q at the end of the window,
and the delay from the measured edge's 50% crossing to Q's 50% crossing toward
its new level, or ``none`` when Q never crossed. A ``meas`` that found no
crossing would be an ngspice error, so the crossing is measured only when Q's
extreme over the window lies past the threshold.

Pass rules
----------

The rules are written per storage kind. Only the flip-flop rows are built.

.. list-table::
   :header-rows: 1

   * - storage
     - check
     - passes when
   * - flip-flop
     - setup, hold, recovery, pulse width
     - Q reaches its new level, within 10% of the rail at the window's end, with
       a delay at most 10% above the settled delay
   * - flip-flop
     - removal
     - Q never crosses 50% toward the other level and ends within 10% of its old
       rail
   * - latch, clock gate
     - every check
     - not built; a search of such a cell is an error

A hold step starts with Q at the level other than the old D, so the clock's
capture of the old D is an edge that a late data edge can push out. The first
build kept Q at the old D and passed a hold step when Q did not move, as the
plan's measurement table reads. Signoff's ``arcs`` check then found the cell
failing 6.5 ps inside that hold (fall_constraint at a 650.7 ps clock and a
282.3 ps D, -123.5 ps in the table, failing at -117 ps from Q at 0), and the
capture rule gave -39.5 ps where the kept level had given -73.1 ps at the
10 ps point of the same table.

The RESET_B pulse comes with CLK high. From CLK low the search gave 155.9 ps at
10 ps, and signoff found the cell failing at 163.7 ps from CLK high.

A step is judged by its rule alone. A Q that has crossed but has not settled by
the end of the window is a failing arrival, not an error, because just above
the metastable point Q captures and resolves late. Q off its old rail before
the edges is an error naming the deck and the step, as is any preparation
check that fails.

The settled delay of a point is measured once per search (once per sample in
Monte Carlo) at the passing end of the bracket for setup, hold, recovery and
pulse widths, with the constrained edge far from the clock (a pulse at its
longest), so the settled transient is also that end's step. For removal it is
measured at the failing end, with RESET_B released far ahead of the clock, so
that Q takes the new level. A settled transient whose Q never moves or has not
settled is an error.

Nominal search
--------------

The bracket is plus and minus the sum of the two full ramps and the internal
window, which puts the ramps apart by at least the internal window at either
end, and for a pulse width from 1 ps to the full ramp plus the output window.
Both ends are checked to pass and fail, the end already run as the settled
transient is not run again, and the bracket is halved to 0.5 ps. A search
takes 12 to 17 steps; the cap of 24 steps is an error.

Monte Carlo search
------------------

A sample's search starts from the nominal result of its point with a bracket
of plus and minus 25 ps, widened by doubling while an end does not hold, and
closed to 0.5 ps. Where both ends carry a margin (delay less its 10% limit) a
secant with the Illinois correction picks the next arrival, kept at least
0.25 ps inside both ends, and a missing margin or a secant point outside the
bracket makes the next step a halving. Removal carries no margin, so it
halves. Near the failing end Q mostly does not capture at all, so the first
steps of a setup or hold search halve too. The cap of 24 steps, and a bracket that never holds,
are errors naming the deck and the sample.

Sample i of a constraint arc runs ``setseed`` with the arc's seed plus i and
``reset`` at the start of its block in every round, so every round sees the
same devices for that sample. The seed slot is the arc's with purpose 1
(Statistics and LVF, Seeds). Each sample's 10% limit uses its own settled
delay, measured after its ``reset`` in the first round.

Tables
------

``rise_constraint`` and ``fall_constraint`` of setup, hold, recovery and
removal are tables of related pin transition by constrained pin transition,
and pulse widths are ``min_pulse_width`` groups of the pin, on the pin's own
transition. Both axes take the seven transitions of the kit's delay grid
and 1.0 ns (``grid_ns`` in ``statistics.toml``), not the kit's 3 by 3
constraint grid, on which setup and hold of D, recovery and both pulse widths
missed the check at points off the grid (below). The reference library's constraint tables must
still exist with the template variables that are read. Constraint sigma
(``ocv_sigma_rise_constraint``, ``ocv_sigma_fall_constraint``,
``sigma_type : "early_and_late"``) lies on the corners of each table and the
ends of each pulse width. OpenSTA 3.1 reads these groups without a warning,
but in ``sta_pocv_mode normal`` it applies constraint sigma only under a
misspelled group name (``ocv_sigma_rise_constraiint``): on a copy of the
slice's tt library the removal time of dfrtp_2 stayed 0.17 ns with Liberty's
name and became 0.19 ns with the misspelled one. The library keeps Liberty's
names, and ``signoff/pending`` carries the tool's fault.

Points off the grid
-------------------

``ogsigma off-grid`` searches every constraint and pulse-width table of a cell
directly at the points ``off_grid`` of ``statistics.toml`` (0.25 ns and
1.25 ns on each axis in every pairing, and 0.8 ns on both) and compares each with the written table's
bilinear interpolation there, linear for a pulse width. The bound is the
specification's, 5% or 2 ps, whichever is larger. CI runs it on the slice's
tt library and fails on any miss. ``make off-grid`` writes
``reports/off_grid_tt.md`` from the committed tt library.

An arc whose table misses is left out of the library (``[[constraint.left_out]]``
in ``statistics.toml``) and stands in ``signoff/pending`` with its error. The
check still searches a left-out arc on the grid and at the off-grid points,
reports its error, and fails once every table of such an arc passes, so that
the arc returns to the library. CI also fails unless the committed report is
of the committed tt library and holds a passing row for each of its
constraint tables (``ogsigma off-grid-report``).

On the kit's 3 by 3 grid, in a run of 2026-12-23 that still let pulses turn
back below the rail and judged hold by the kept level, 12 of 30 comparisons
missed, recovery worst at +32.3 ps against 5.0 ps at (0.25 ns, 0.25 ns). On
the 7-point axis of the kit's delay grid hold rise missed at (0.25 ns, 1.0 ns)
by +4.31 ps against 3.88 ps and recovery at (1.0 ns, 1.0 ns) by +8.69 ps
against 4.73 ps, both in the last interval, so the axis gained 1.0 ns and the
off-grid points moved between the new entries. On that 8-point axis only
recovery misses, at (0.8 ns, 0.8 ns) by +2.11 ps against 2.00 ps, and it is
left out (reports/off_grid_tt.md).

Costs
-----

The runs of 2026-12-23 gave the costs below, in ngspice core seconds with
model loads included.

.. list-table::
   :header-rows: 1

   * - run
     - searches
     - transients
     - core time
     - a transient
   * - nominal, every table of dfrtp_2 at ff on the 8-point axis (``make lib``, 8 workers, 256.4 s wall)
     - 408
     - 5860
     - 1631.1 s
     - 0.278 s
   * - the same at ss, fs and sf
     - 408
     - 5907, 5855, 5917
     - 1568.4 s, 1789.4 s, 1388.1 s
     - 0.266 s, 0.306 s, 0.235 s
   * - slice, removal on the 8-point axis at tt (``make slice``, 2 workers, beside ``make lib`` at 8)
     - 64
     - 949
     - 286.9 s
     - 0.302 s
   * - slice, removal sigma at two points, 50 samples (same run)
     - 100
     - 1102
     - 366.8 s
     - 0.333 s

A nominal search takes 12 to 17 steps and a Monte Carlo one about 10
transients with its settled one. Nominal steps near 0.27 s and Monte Carlo
steps near 0.22 s when the machine is not shared (a trial of the same day ran
4388 Monte Carlo transients at 0.186 s). A round waits for its slowest session, so
nominal rounds split into ranges of 8 steps, each loading the models again
(3.7 s a session). At that rate the library's constraint sigma at 400 samples
on the corners of every table would take about 7 core-hours for dfrtp_2, and
the sigma check of every constraint table at 1600 samples about 8. A start of
the first on 2026-12-23 ran its settled transients at about 590 a minute on 5
workers and was stopped for time, so neither is in the library yet
(``plan:lvf:constraints``, ``plan:sigma-check:constraints``). ``make
sigma-check`` compares constraint sigma tables as soon as the library has
them, one point a table at 1600 samples of the check family.
