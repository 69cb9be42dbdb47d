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

A preparation step that moves a data pin (D, and SCD of sdfxtp_1) lasts at
least 1 ns (``D=0 for 1ns`` in the cell file), so that the master has settled
at that pin's new level before the edges under test. With only the internal
window the data pin sat at its new level about 0.25 ns before it moved again,
and a hold step measured how short a data pulse the master takes, not the
hold. On a hand deck of sdfxtp_1's hold of D rising at (0.01 ns, 0.01 ns)
with D's low time before the clock varied (the circuit, ramps and pass rule of
``tests/cases/sdfxtp_1_hold_settled.sp``, halving closed to 0.25 ps,
2026-12-25), the limit read -30.25 ps, -42.94 ps and -43.68 ps at tt with D
low for 250 ps, 500 ps and 1 ns, and -29.52 ps, -58.81 ps and -62.23 ps at
ss; at 2, 3, 5 and 10 ns it read as at 1 ns at both corners. Holding the step
2 ns instead of 1 ns moved no table of dfrtp_2 at tt or ss by more than
0.47 ps, inside the search's 0.5 ps (hold of D rising 0.47 ps at tt, the low
CLK pulse 0.45 ps at ss; nominal builds of 2026-12-25 with both holds,
``ogsigma characterise --checks library`` at 4 workers), and sdfxtp_1's D
tables and CLK pulse widths at ss by no more than 0.49 ps. The test ``tests/hold_settled.rs``
searches that point at tt by halving on the hand deck, with D low for 2 ns,
and holds the written table to the specification's bound there.

SCD of sdfxtp_1 had not settled to the search's resolution after 16 ns. With
SCE high and D low, the scan multiplexer's nodes
``a_640_369#`` and ``a_467_369#`` follow its output to 0 only through pFETs in
weak inversion: at ss they sat at 0.87 V 1.1 ns after SCD rose and at 0.77 V
8 ns after it, with the output at 0 V (a probe of the survey deck,
2026-12-25). On a hand deck of SCD's hold falling at (0.01 ns, 0.01 ns), of
the same kind as the survey above but closed to 0.05 ps, the limit read -131.34, -132.38, -133.15,
-133.82 and -134.40 ps at ss with SCD held 1, 2, 4, 8 and 16 ns, -108.15 to
-110.13 ps at tt and -139.89 to -141.78 ps at sf from 1 to 8 ns, and SCD's
hold rising at ss -81.72 to -82.58 ps from 1 to 8 ns. sdfxtp_1 built with
2 ns at ss read SCD's hold falling up to 1.33 ps lower than with 1 ns, SCE's
hold falling up to 0.96 ps, and SCD's and SCE's hold rising up to 0.68 ps. The
tables keep 1 ns, on the pessimistic side of a longer-settled SCD by these
amounts, and the miss of the resolution stands in ``signoff/pending``
(``plan:hold:sdfxtp_1-scd-settling``).

A pulse must reach the rail, so a width below the pulse's full ramp (its
transition over 0.6) counts as a failing arrival and is never run, as in the
kit's own tables. Below that width the pulse would turn back before the rail,
and its result would follow its peak voltage by about 2.8 ps a millivolt at
1.5 ns (design review C4). Where the cell needs less than the full ramp, the
table holds the full ramp to within the search's 0.5 ps; at dfrtp_2's 10 ps
and 23 ps points it needs more.

Every step loads Q with 4.32 fF, the third load index of the kit's delay grid.
Each step prints Q before the first edge, Q at the end of the window, Q's
extreme toward the other level over the window, and the delay from the
measured edge's 50% crossing to Q's 50% crossing toward its new level, or
``none`` when Q never crossed. A ``meas`` that found no crossing would be an
ngspice error, so the crossing is measured only when that extreme lies past
the threshold.

Search steps and settled-delay transients run with a 5 ps time step ceiling
(``STEP_CEILING`` and ``SETTLE_CEILING`` in ``src/constraint.rs``). A step
reads one 50% crossing against a 10% limit, so it needs a far coarser step
than a delay table. The ceiling was chosen by ``ogsigma step-survey``, which
searches one table of each constraint type of dfrtp_2 at tt at (0.01 ns,
0.01 ns), nominal and over 50 Monte Carlo samples with the library's seeds,
every search closed to 0.02 ps, at the delay decks' rule (the quicker Q edge
over 20) and at two coarser ceilings. The coarsest ceiling that moves no
nominal constraint by more than 0.25 ps and no sigma by more than 1% is
taken. The survey of 2026-12-23 (``reports/step_survey_tt.md``) gave:

.. list-table::
   :header-rows: 1

   * - ceiling
     - largest nominal shift
     - largest sigma change
     - largest settled-delay shift
     - a transient, model loads included
   * - edge rule
     - reference
     - reference
     - reference
     - 0.245 s
   * - 5 ps
     - 0.035 ps (setup, removal)
     - +0.94% (hold)
     - 0.040 ps (hold)
     - 0.226 s
   * - 10 ps
     - 0.353 ps (CLK pulse width)
     - -1.73% (setup)
     - 0.504 ps (hold)
     - 0.221 s

The settled-delay transient moved by at most 0.04 ps at 5 ps, which moves
a limit by 0.004 ps, so it takes the same ceiling. The saving is small,
because a step's cost is set mostly by the model load of its session and by
ngspice's own step control around the edges.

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
     - Q stays within 10% of its old rail for the whole window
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

A removal step near the metastable point of the master can lift Q well off
its rail and let it fall back before the window ends, so the keep rule judges
Q's extreme over the whole window and not only its end (design review N4). A
Q that peaks at 0.19 V fails and one that peaks at 0.17 V passes (the band is
0.18 V at 1.8 V).

Recovery and removal of dfrtp_2 are searched from two clock histories in
reset, and each table keeps the larger at each point: with no clock edge since
RESET_B fell, and after a clock pulse while RESET_B is low (``pairing`` in the
cell file). In the kit's netlist the stacked node of the master's clocked
feedback gate (``a_639_47#`` and ``a_805_47#``) floats while CLK and RESET_B
are both low. From the operating point it sits at 0 V, but after a clock pulse
it holds about 1 V, and at the next rising edge it shares that charge onto the
master and helps the reset overwrite D. The pulse therefore needs RESET_B
released earlier and decides recovery, and the history with no clock edge
decides removal. The node charges by leakage while CLK is high, so the pulse
is held high for 1 ns (``CLK=1 for 1ns``). In the hand deck
``tests/cases/dfrtp_2_recovery_clocked.sp`` at tt and 10 ps on both pins,
recovery's limit moved by 1.2 ps from a 0.2 ns high time to 1 ns, by 0.14 ps
from 1 ns to 2 ns and by about 0.6 ps from 1 ns to 100 ns (release times
interpolated between 78 ps and 80 ps, 2026-12-25). The test
``tests/recovery_history.rs`` releases RESET_B at the written recovery at
(0.01 ns, 0.01 ns) after such a pulse at every corner and holds the pass rule.

A select pin must hold storing either level, so each edge of SCE of sdfxtp_1
is searched in two pairings, with D and SCD at opposite levels: one in which
the correct capture stores 1 and one in which it stores 0, each with Q
starting at the other level (``pairing`` in the cell file). The table keeps the
larger constraint at each point, and the run record
(``reports/constraints_tt.md``) names the pairing that gave each entry. The
other data pin of D and SCD, which the multiplexer does not pass, holds the
level other than the correct capture, so that a wrong selection fails the
step; SCE holds its level through a D or SCD search (``when`` of ``!SCE`` on D
and ``SCE`` on SCD, from the kit's Verilog ``$setuphold`` conditions, and
``(D&!SCD) | (!D&SCD)`` on SCE).

sdfxtp_1's CLK pulse widths are searched in pairings too, and keep the
larger: the high pulse storing 1 and storing 0, because the master is shut
while CLK is high and the multiplexer's state does not reach it, and the low
pulse through D and through SCD, storing each level, because the open master
takes the new level through the multiplexer. The first build searched the low
pulse storing 1 through D alone, and signoff's ``arcs`` check found the cell
failing at 109.4 ps against the table's 104.2 ps (tt, 10 ps, from CLK high
with SCE high and Q at 1; ``signoff run signoff/ogsigma.toml`` on the first
nominal libraries, 2026-12-24). Storing 0 needs 143.14 ps at that point, and
storing 1 through SCD 104.60 ps; the high pulse needs 99.63 ps storing 1 and
52.36 ps storing 0 (the nominal build of commit a56f226, whose run record is
``reports/constraints_tt.md``).

dfrtp_2's pulses are searched for one stored level, CLK's storing 1, and its
low CLK pulse storing 0 fails at the written width at every corner: at 10 ps Q
keeps 1. The hand deck ``tests/cases/dfrtp_2_low_pulse_stored_0.sp`` (D low
2 ns before CLK falls, halving to 0.25 ps; run at each corner on 2026-12-25
with its written width, and run by no test yet) needs 126.5 ps at tt against
the written 96.13 ps, 98.0 ps at ff against 74.37 ps, 170.6 ps at ss against
136.06 ps, 121.6 ps at fs against 103.87 ps and 141.1 ps at sf against
92.68 ps. Storing 1, with D rising instead, the same deck gives 96.0 ps at tt.
The table is short for that state (``plan:pulse:dfrtp_2-stored-0``), and
signoff's ``arcs`` pass of it at tt and 10 ps, where the cell works at
102.6 ps, does not hold storing 0. The high CLK pulse storing 0 needs less
than its written width at every corner (the deck with CLK's pulse high, run
the same day: 71.9 ps at tt against the written 91.39 ps, 109.7 ps at ss
against 115.28 ps).

The RESET_B pulse comes with CLK high. From CLK low the search gave 155.9 ps at
10 ps, and signoff found the cell failing at 163.7 ps from CLK high.

A step is judged by its rule alone. A Q that has crossed but has not settled by
the end of the window is a failing arrival, not an error, because just above
the metastable point Q captures and resolves late. Q off its old rail before
the edges is an error naming the deck and the step, as is any preparation
check that fails.

The settled delay is measured with the constrained edge far from the clock
(a pulse at its longest), at the passing end of the bracket for setup, hold,
recovery and pulse widths, so that the settled transient is also that end's
step, and at the failing end for removal, with RESET_B released far ahead of
the clock so that Q takes the new level. A flip-flop's settled delay is timed
from the clock, so no constrained transition moves it, and one settled
transient serves every point of a table row: each sample (or the nominal
cell), check, stored level and related transition runs one, at the row's
quickest constrained transition, and each point of the row counts a share of
it. On dfrtp_2 setup at tt the shared delay (D ramp 10 ps) and a point's own
(D ramp 1.5 ns) differ by 0.117 ps on 207 ps for both samples of
``a_row_of_constrained_points_runs_one_settled_transient_a_sample``
(``tests/ngspice.rs``), which moves the 10% limit by 0.013 ps, and setup and
hold of D in the slice (``make slice`` at commit 09cb90f against the slice of
292e35d, 2026-12-24) moved by at most 0.47 ps, inside a search's resolution.
Recovery keeps a settled transient for each point: a 1.5 ns RESET_B release
far ahead of the clock still moved the settled delay by 0.36 ps against a
10 ps one (206.76 ps against 207.12 ps in the run record of the committed tt
library, ``reports/constraints_tt.md``), and at slow RESET_B ramps
recovery's limit lies where Q's delay hardly moves with the arrival, so a
shared delay moved the slice's recovery table by up to 4.5 ps (``make slice``
at commit aa75062). A delay timed from the constrained
pin, as a latch's D to Q will be, is also measured for each point. A settled transient whose Q never moves or has not settled is an error
that names the sample, its seed and every point it serves.

Nominal search
--------------

The bracket is plus and minus the sum of the two full ramps and the internal
window, which puts the ramps apart by at least the internal window at either
end, and for a pulse width from 1 ps to the full ramp plus the output window.
The searches of a table run in two waves. The first row and the first column
of every table, and both ends of a pulse width's axis, are halving searches:
both ends are checked to pass and fail, the end already run as the point's
own settled transient is not run again (a point whose row shares another
point's runs both), and the bracket is halved to 0.5 ps, in 13 to 16
transients with the settled one, and so is the far corner of each table.
Every other point (i, j) then starts from
c(i, 0) + c(0, j) - c(0, 0), and an inner pulse width from the value drawn
between its ends, with a bracket of plus and minus 8 ps that is widened by
doubling while an end does not hold and closed as a Monte Carlo secant search
is. The pushout curve of another table point is no guide for this, because a
slow RESET_B ramp adds to removal's pushout about one for one. On dfrtp_2's
9 by 9 removal table at tt this took 10.5 transients a point on average with
the settled one (the slice build of 2026-12-23), before the row's points
shared it. The cap of 24 steps is an
error. The settled transients of both waves run first, in one deck
(``check.settled``), because nothing but a point decides them, and a Monte
Carlo study's settled transients run beside the first wave in the same way,
so that neither the second wave nor the sample searches open on a round of
settled transients alone.

Monte Carlo search
------------------

A sample's search is placed on the nominal search's own pushout curve of
its point (design review N3). The nominal steps whose Q moved and settled give
points of arrival against pushout. For setup, hold, recovery and pulse
widths, which push out as the arrival falls toward the metastable point m,
the curve is fitted as tau ln(1 + k / (x - m)), with the steps near the 10%
limit weighing most, or read piecewise linear in the log of the pushout where
fewer than four steps or no such curve fit. Removal's failing captures push
out as the arrival rises toward the point where Q stops capturing, and the
log of the distance to it falls about linearly with the pushout (about 35 ps
of pushout for each factor of e at (0.01 ns, 0.01 ns)), so its curve is read
piecewise in those terms.

The points of a row run in three stages for each sample. The quickest
constrained transition starts on the nominal curve. Every other point but
the slowest waits for it and starts moved by the sample's own deviation from
nominal there. The slowest waits for all of them and starts moved along the
straight line through the sample's deviations at the nearest two, because a
threshold mismatch shifts a ramp's crossing in proportion to the ramp's
transition. On dfrtp_2 at tt a sample's deviation at 0.01 ns says little about
0.5 ns (a spread of 21 ps to 24 ps left, against a sigma of 22 ps to 26 ps for
setup, hold and recovery), but the line through 0.01 ns and 0.5 ns leaves
3.5 ps to 4.4 ps at 1.5 ns against 61 ps to 73 ps (the previous search's
samples, 50 a point, from the run of commit 292e35d named under Search cost). Three stages hold a row of any length to three stages of
rounds and their model loads, where a full chain of the planned five measured
points would take about twice the rounds (design review S3).

The first step lies on the passing side where the nominal curve pushes out
by 0.8 times the sample's own limit. For removal it lies on the failing side,
3 ps before the nominal result, because a kept Q shows no pushout where it
passes. At the quickest point of a row it is moved by the sample's settled
delay less the nominal one, times the clock's share of that deviation, with
the sign of the check: a sample whose clock stage switches late captures
late, so setup and recovery need less and hold and removal more, by about as
much as the clock stage is late. The clock's share at a related transition
is one less the ratio of the settled delays' variance over the samples at the
check's quickest related transition in the study to their variance here,
and nothing at the quickest itself. Over 50 samples of dfrtp_2 at tt at a
1.5 ns clock, setup and recovery moved by -0.99 and -1.14 ps and hold and
removal by 0.94 and 0.95 ps for each picosecond of settled deviation, which
left 8 ps to 12.5 ps of 62 ps to 88 ps of sigma; at 0.01 ns removal moved by
0.12 ps a ps, where the whole move left 11.7 ps against 6.7 ps without it.
Setup, hold and recovery were read from ``ogsigma search-bench --steps`` at
(1.5 ns, 0.01 ns), built from commit 97e0036 with the settled delay added to
the steps file as commit aa75062 has it, and removal from the previous
search's run (2026-12-24).
Every step whose Q moved reads
where the sample's curve lies: the nominal curve is moved by the reading
nearest the limit, and stretched by a second reading on the other side of the
limit or more than 3 ps away along the curve. The next step lies half a
resolution past the estimate on the side that reads (the passing side of an
arrival, the failing side of removal), or one resolution from an end that
lies within a resolution of the estimate, so that a good estimate closes in
one more step. A step against an end that keeps landing on that end's side
doubles its reach, and a removal search whose closing steps fail three times
running leads its failing end by 2, 4, 8 and more half resolutions, because
its estimates then creep up by half a resolution a step. Where no step reads
the curve the search widens from its known end, by 25 ps for an arrival and
10 ps for removal, four times further each time; removal's first steps that
passed lay 3 ps to 10 ps past the edge on average and 20 ps at most (the six
removal points of ``ogsigma search-bench --steps``, built from commit fbc21a1
with the steps file of commit 23e22a2, 2026-12-24). After
six estimates a search with one end keeps widening from it, and a search with
both halves them; where the first step would lie outside the nominal bracket
it halves from the start. A sample several hundred picoseconds out still
closes within the cap (``samples_hundreds_of_picoseconds_out_close_within_the_cap``
and ``keep_samples_hundreds_of_picoseconds_out_close_within_the_cap``). The
far corner of every table is searched in the first wave of the nominal
search, so that every sigma point has a halving search's curve. A step is
judged by its pass rule alone, an unsettled output is a failing arrival, and
the cap of 24 steps is an error naming the deck and the sample.

A Monte Carlo search closes its bracket to 0.5 ps or to 1 ps for each
nanosecond of the point's slower ramp, whichever is more
(``sample_resolution`` in ``src/constraint.rs``): 0.5 ps up to 0.5 ns and
1.5 ps at 1.5 ns. Constraint sigma grows with the ramps, by at least 17 ps for
each nanosecond of the slower one over dfrtp_2's 3 by 3 sigma tables at tt
(hold fall at (0.01 ns, 0.5 ns), 8.6 ps, is the least, in the Local sigma
section of ``reports/constraints_tt.md``), so the coarser bracket adds at
most 0.03% to a sigma. The first rule, 2 ps for each nanosecond, moved
removal's sigma at (0.01 ns, 1.5 ns) by 1.03% against the 0.25 ps reference
of ``make search-cost`` at commit 09cb90f, past its 1%, and was halved. A nominal search keeps
0.5 ps. The reported mean
shift is taken from bracket middles, because a passing end reads it high by
up to half the bracket (design review S5).

Search cost
-----------

``make search-cost`` searches 50 samples with the library's seeds at the
kit's three constrained transitions (0.01 ns, 0.5 ns and 1.5 ns) of setup and
hold of D rising, recovery and removal at the quickest clock, removal at the
slowest clock as well, and the CLK high pulse at 0.01 ns, 16 points, three
ways: the product's search; halving over the nominal bracket closed to
0.25 ps, as the reference; and the floor, the two ends of the reference's last
bracket. The points of a row share their settled transients in all three
ways. The command fails when the product runs more than twice the floor's
transients, or when its sigma at any point lies 1% or more from the
reference's, or its mean more than its own resolution above or 0.25 ps below.
At 50 samples the chance spread of that sigma comparison is about 1% where
the sigma is 2 ps to 3 ps (design review S4), so a pass there says less than
it seems. ``reports/search_cost_tt.md`` holds the run, which also gives where
each point's transients went. In transients a sample, the settled transient
counted by its share:

.. list-table::
   :header-rows: 1

   * - rows at (clock, constrained) in ns
     - previous search
     - this search
     - reference
     - floor
   * - setup rise, (0.01, 0.01 / 0.5 / 1.5)
     - 4.22 / 5.56 / 5.92
     - 3.55 / 4.65 / 3.27
     - 13.33 / 16.33 / 17.33
     - 2.33
   * - hold rise, (0.01, 0.01 / 0.5 / 1.5)
     - 4.40 / 6.12 / 6.68
     - 3.73 / 5.39 / 3.03
     - 13.33 / 16.33 / 17.33
     - 2.33
   * - recovery, (0.01, 0.01 / 0.5 / 1.5)
     - 4.16 / 4.52 / 4.94
     - 4.16 / 4.56 / 4.80
     - 14.00 / 16.00 / 17.00
     - 3.00
   * - removal, (0.01, 0.01 / 0.5 / 1.5)
     - 6.80 / 10.10 / 12.20
     - 5.33 / 7.39 / 6.17
     - 13.33 / 16.33 / 17.33
     - 2.33
   * - removal, (1.5, 0.01 / 0.5 / 1.5)
     - 6.72 / 9.90 / 11.86
     - 4.99 / 5.53 / 6.11
     - 16.33 / 17.33 / 18.33
     - 2.33
   * - CLK high pulse, 0.01
     - 4.86
     - 4.86
     - 12.00
     - 3.00

The previous search is that of commit 292e35d (every point with its own
settled transient, one stage, 0.5 ps, the keep rule's 25 ps widening), run
by that commit's ``search-bench`` on the same 16 points and seeds at
``JOBS=5`` on 2026-12-24, with the halving and floor ways left out of a
scratch copy: 5661 transients, 7.08 a search, in 827.3 s of ngspice core time
of which 173.2 s were model loads, over 40 sessions. This search, in the run
of ``make search-cost JOBS=5`` of 2026-12-24 at commit 46cac8d, with the
resolution halved to 1 ps a nanosecond (the reference and floor ways came
from the cache of the same day's run at the same ``JOBS``), took 3878
transients, 4.85 a search, in 782.7 s of core time of which 227.4 s were
model loads, over 53 sessions: 68.5% of the previous search's transients and
94.6% of its core time, or 84.9% without the model loads. Its stages add
rounds, and at 50 samples a point each round pays its model loads. The sigma
lay within 0.68% of the reference's at every point, and within 0.59% of the
previous search's on the same samples (removal at (0.01 ns, 0.01 ns), read
from the previous run's per-sample results), and the product ran 1.94 times
the floor's transients. The same command at commit 09cb90f, with
2 ps a nanosecond, took 3549 transients (4.44 a search) in 718.5 s and
missed the 1% at one point (above).

The targets of the repair that built this search are not all met:
3.5 transients a sample on average and removal at 4.5 at most, and core
time at most 60% of the previous search's. They stand in ``signoff/pending``
(``plan:search-cost:targets``) with the figures above. What is left is
mostly in removal and in the middle points of a row: a first removal step on
the wrong side of the edge (0.3 to 0.5 of the samples), widening before any
step reads the curve, and the halving that follows estimates that creep.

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
transition. Each axis is the kit's own, read from the reference library's
table of that arc (0.01 ns, 0.5 ns and 1.5 ns for dfrtp_2), so that every
table can be compared with the kit's at the kit's points, with the points of
``added_ns`` in ``statistics.toml`` merged in: the other transitions of the
kit's delay grid and 1.0 ns, nine points in all. On the kit's 3 by 3 grid
setup and hold of D, recovery and both pulse widths missed the check at
points off the grid (below). A table may take points of its own
(``[[constraint.table]]``): recovery adds 0.75 ns and 0.87 ns on both axes,
11 by 11, where its table rises from -6.5 ps to 117 ps along RESET_B's
transition, and a pulse width adds 0.06 ns to 0.1 ns in steps of 0.01 ns and
0.14 ns to 0.22 ns in steps of 0.02 ns, 19 points, where its sigma falls to
nothing (below). A written axis that lacks one of the kit's points is an error,
and the reference library's constraint tables must exist with the template
variables that are read.

Constraint sigma (``ocv_sigma_rise_constraint``, ``ocv_sigma_fall_constraint``,
``sigma_type : "early_and_late"``) is measured at 5 by 5 points of each table
of setup, hold, recovery and removal, 0.01 ns, 0.0531329 ns, 0.1224745 ns,
0.5 ns and 1.5 ns on both axes (``[constraint.library]`` in
``statistics.toml``, 400 samples a point), every point with the same seeds,
so that a sample is one set of devices across the table. The table is
written on the nominal axes. At each entry it holds the sample standard
deviation, with n - 1, of each sample's constraint interpolated bilinearly
from that sample's own four measured neighbours; at a measured point this is
the measured sigma. A comment over each sigma group names the measured
points. Interpolating the sigmas instead reads high, because a constraint
sigma is close to a quadrature of the cell's own term and one term for each
ramp: on the kit's three transitions alone independent runs found setup rise
37% high at (0.1224745 ns, 0.1224745 ns) and 50% high at
(0.0531329 ns, 0.0531329 ns). A sample's constraint still bends below about
0.12 ns, where the cell's internal edges are as slow as the ramp, so the two
inner points are measured. A mean shift at a written entry, in the run
record, is the mean of each sample's interpolated bracket middle less the
nominal middles interpolated alike, so that the nominal curve's own
interpolation error is not read as a shift. Where a constraint is the larger
of two searched pairings (the select and enable pins of the scan and enable
flip-flops), each pairing is interpolated for each sample before the larger
is taken, because the larger pairing can change between measured points. A
pulse width's sigma is measured at every point of its axis (``pulse_ns``),
19 points, and never interpolated, because a sample's width is the larger of
its capture width and the rail's, and interpolating across that kink reads
the sigma about half of its value inside the bend.

A pulse width's sigma has a bend of its own. Where the cell needs less than
the full ramp, the rule that a pulse reaches the rail holds the width, in
every sample alike, and its sigma is nothing; where the cell needs more, the
sigma is the cell's. Between the two it falls within about 20 ps of
transition. A survey of 100 samples of the library's seed family at tt (a
build of a scratch copy whose slice took every point of a 21-point pulse
axis, 2026-12-23, 25900 transients in 1872.0 s of core time) gave for CLK
high 6.39 ps at 0.01 ns, 5.25 ps at 0.053 ns, 1.95 ps at 0.06 ns and nothing
from 0.07 ns; for CLK low 3.35 ps to 3.23 ps up to 0.07 ns, 2.42 ps at
0.08 ns, 0.10 ps at 0.09 ns and nothing from 0.1 ns; for RESET_B low 6.3 ps
to 6.6 ps up to 0.1 ns, 5.5 ps to 6.2 ps from 0.122 ns to 0.18 ns, 2.92 ps
at 0.2 ns, 0.40 ps at 0.22 ns, 0.12 ps at 0.24 ns and nothing from 0.26 ns.
On the kit's three transitions the sigma was drawn straight from the cell's
value at 0.01 ns to nothing at 0.5 ns, and the sigma check missed at 0.25 ns
(below). The added points follow each fall at a step no wider than it; the
survey's 0.24 ns and 0.26 ns, beside the check point, were not added. The
survey's seeds are the library's, so its figures are not an independent
check, and between the added points the fall itself is checked by no run:
the sigma check's one pulse point, 0.25 ns, lies past every bend.

The CI slice searches every table of dfrtp_2 at tt, 50 samples a sigma point
(``[constraint.slice]``), and of sdfxtp_1, which the slice builds at tt
alone, the nominal setup and hold of SCE, on the kit's own 3 by 3 axes and
with no sigma (``[[constraint.slice.cell]]``), because the select-pin rule is
the new code and the cell's full tables would not fit CI's 45 minutes. It measures setup rise and hold rise of D as a
2 by 2 block at 0.1224745 ns and 0.5 ns on both axes (``[[constraint.slice.block]]``),
written 3 by 3 with 0.2823108 ns interpolated, so that CI reaches an
interpolated entry, and removal of RESET_B at 0.01 ns and 0.0531329 ns of the
clock with RESET_B at 0.01 ns. OpenSTA 3.1 reads these groups without a warning,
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
tt library and fails on any miss. ``make off-grid`` puts each cell's
record into ``reports/off_grid_tt.md``, keyed by the sha256 of the cell's
group in the committed tt library, so that the cells' records stand side by
side.

An arc whose table misses is left out of the library (``[[constraint.left_out]]``
in ``statistics.toml``) and stands in ``signoff/pending`` with its error. The
check still searches a left-out arc on the grid and at the off-grid points,
reports its error, and fails once every table of such an arc passes, so that
the arc returns to the library. CI also fails unless every cell of the
committed tt library with constraint tables has a record made from its very
cell group, with a passing row for each of its constraint tables, and no
record names a cell that the library lacks (``ogsigma off-grid-report``). The
run of ``make off-grid`` of 2026-12-25 on dfrtp_2 rebuilt with both clock
histories in reset passed all 39 comparisons, its worst recovery at
(0.25 ns, 0.25 ns), +2.27 ps against 4.67 ps. There the larger direct search
is -93.46 ps, and the table of 2026-12-24, from no clock edge alone, read
-98.07 ps.
With a preparation step that moves a data pin held 1 ns, the run of ``make
off-grid`` of 2026-12-25 (``JOBS=4``) passed all 66 comparisons of sdfxtp_1,
rebuilt at every corner, its worst hold SCD rising at (0.25 ns, 1.25 ns),
+1.79 ps against 9.58 ps, and all 39 of dfrtp_2, rebuilt at every corner
with its sigma, its worst hold D rising at (0.25 ns, 1.25 ns), +0.60 ps
against 3.81 ps.

On the kit's 3 by 3 grid, in a run of 2026-12-23 that still let pulses turn
back below the rail and judged hold by the kept level, 12 of 30 comparisons
missed, recovery worst at +32.3 ps against 5.0 ps at (0.25 ns, 0.25 ns). On
the 7-point axis of the kit's delay grid hold rise missed at (0.25 ns, 1.0 ns)
by +4.31 ps against 3.88 ps and recovery at (1.0 ns, 1.0 ns) by +8.69 ps
against 4.73 ps, both in the last interval, so the axis gained 1.0 ns and the
off-grid points moved between the new entries. On that 8-point axis, which
also lacked the kit's 0.5 ns, only recovery missed, at (0.8 ns, 0.8 ns) by
+2.11 ps against 2.00 ps, and it was left out. On the 9-point axes, with
recovery's own 0.75 ns and 0.87 ns, the run of ``make off-grid`` of
2026-12-23 passed all 39 comparisons: recovery at (0.8 ns, 0.8 ns) by +0.10 ps
against 2.00 ps, and its worst, recovery at (0.25 ns, 0.25 ns), by +2.54 ps
against 5.03 ps. Recovery is back in the library.

Costs
-----

The library build of 2026-12-23 (``make lib`` at ``JOBS=8`` from an empty
cache on a fresh clone of commit 6bea982, all five corners in one process
over one pool, the searches beside the delay decks and the delay sigma of tt)
gave these costs, in ngspice core seconds. A session loads the models once,
about 3.6 s, and every round of every corner opens its own sessions, so the
loads are half of a search's cost at a 5 ps ceiling.

.. list-table::
   :header-rows: 1

   * - run
     - searches
     - rounds
     - transients
     - core time
     - of which model loads
     - a transient after loads
   * - nominal, every table of dfrtp_2 at tt
     - 553
     - 29
     - 4901
     - 744.3 s
     - 370.7 s
     - 0.076 s
   * - the same at ff, ss, fs and sf
     - 553 each
     - 28 to 31
     - 4852 to 4903
     - 729.6 s to 778.0 s
     - 362.2 s to 376.6 s
     - 0.074 s to 0.082 s

A nominal search took 8.86 transients at tt on average with its settled one,
against 13 to 17 for halving alone. The whole build took 1379.1 s of wall
time on 8 workers, its delay sigma 20000 transients in 6461.6 s of core time;
an earlier build of the same day on 7 workers, whose searches waited for
the delay decks and ran each wave's settled transients apart, took 1706.5 s
and 947.1 s to 1006.9 s of core time a corner on its searches.
The library's constraint sigma at 400 samples on the 63 points of the kit's
transitions (the same ``make lib`` at 8 workers on a clone of 4c2bd51, from
the cache of the build above) took 141291 transients, 5.61 a sample with the
settled ones, and 15325.2 s of core time of which 625.0 s were model loads;
the tt fragment's wall time was 2372.7 s. ``make sigma-check`` then searched
one point a table, (0.25 ns, 1.0 ns), at 1600 samples of the check family in
32.6 min of wall time on 8 workers. Setup, hold, recovery and removal passed
all 12 of their rows. The three pulse widths missed at 0.25 ns, where the
width is held by the rule that a pulse reaches the rail and its sigma drops
to nothing between the kit's points (CLK high 3.084 ps interpolated against
0.000 ps checked, against a bound of 1 ps), so pulse-width sigma is left out
of the library at that time.

Pulse-width sigma then took every point of its 19-point axis. The build of
2026-12-23 (``make lib`` at ``JOBS=5`` on a clone of 0d22efa, begun from an
empty cache and resumed once from it after a stop, while ``make
sigma-check`` ran beside it at ``JOBS=3`` on the same 8 cores, so its core
times run high) took 242491 transients and 25671.2 s of core time for the
constraint sigma of every table, pulse widths included, against 141291
transients without them. ``make sigma-check`` of the same day (the same
sharing, then rerun from its cache at ``JOBS=8`` against the new library)
passed all 21 rows; the pulse widths at 0.25 ns gave CLK high and low
0.000 ps in the library against 0.000 ps checked, and RESET_B low 0.164 ps
against 0.109 ps, bound 1 ps. ``make off-grid`` from its cache passed all
39 comparisons on the new library, the pulse widths within 0.20 ps.

Constraint sigma then moved to 5 by 5 measured points, written on the nominal
axes from each sample's interpolated constraint. The build of 2026-12-24
(``ogsigma characterise`` with the arguments of ``make lib`` at 5 workers on
commit 5be9fea's configuration, from a cache that held the delay decks but no
search of the current search code, while ``ogsigma sigma-check`` ran beside it
on 2 and then 3 other workers of the same 8 cores) took 9720.4 s of wall time.
Its constraint sigma over 207 points (6 tables of 25 and 3 pulse widths of 19)
at 400 samples took 371576 transients, 4.49 a sample with the shared settled
ones, and 31664.5 s of ngspice core time, of which 582.0 s were model loads of
137 sessions, in 33 rounds. The delay sigma took 20000 transients in 7987.0 s,
and the nominal searches at each corner 4534 to 5353 transients in 733.3 s to
846.4 s. ``make lib`` at 8 workers then rewrote the libraries from the cache
in 14.9 s.

