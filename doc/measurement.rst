Measurement
===========

Decks
-----

Every cell, arc, corner and purpose has one deck, filled from a template in
``decks/``. A deck loads the models with one ``.lib`` line from
``libs.tech/combined/sky130.lib.spice``, carries the cell's subcircuit text
inline and starts its ``.control`` block with ``set num_threads=1``. The grid is
swept with ``alter`` of the load capacitor and of every input's PWL vector, one
transient per grid point, and ``destroy all`` follows each point's
measurements.

The subcircuit is the cell's schematic netlist from the kit's
``libs.ref/sky130_fd_sc_hd/spice``: its devices carry no diffusion areas or
perimeters, and it has no wiring. The libraries therefore model the cells
without layout parasitics, are faster than the laid-out cells, and are not for
timing a placed design. The extracted view, from the cells' layout, is not
built (``plan:view:extracted``).

One transient holds every edge of an arc at a grid point. The inputs start at
the arc's listed levels, from the operating point, and the first edge follows
0.1 ns later. Preparation steps bring the stored state that the arc needs, and
then the measured edge follows for each output edge and each side-input state
in turn. A preparation step drives one or more inputs with 50 ps transitions,
each ramp starting where the previous one ended, and may name the output level
it must leave (``CLK=1 > Q=1``) and a least time before the next step
(``CLK=1 for 1ns``), which lengthens its window where the window is shorter.
The measured input ramp follows the reference
library's ``normalized_driver_waveform``, so a full swing lasts the index
transition divided by 0.6 on the hd library's linear ramp. No edge starts
before the previous ramp has ended.

dfrtp_2's CLK to Q transient starts in reset with D high, releases RESET_B,
measures Q rising on the clock, then lowers CLK and D and measures Q falling on
the next clock. Its RESET_B to Q transient clocks in a 1 before each of the
four side states of CLK and D, and measures Q falling on RESET_B in each.

sdfxtp_1 has no reset, so each of its transients first clocks in the level
that it needs. Its CLK to Q arc has no ``when``, so it runs every state of D,
SCD and SCE that stores the new level: four for Q rising and four for Q
falling, each after a clock that stores the other level, eight measured
edges and sixteen preparation edges in one transient. The tables keep the
largest delay and the largest transition over the four states of each edge,
and ``reports/side_states.md`` names the state that gave each entry at every
corner. The states differ little: at tt and 10 ps the four rising states
read 167.89 ps to 167.99 ps and the four falling ones 149.25 ps to 149.96 ps
(nominal delay deck of 2026-12-24). A Monte Carlo sample runs all eight
too, and keeps its own largest delay and transition, as for RESET_B to Q
(Local sigma and LVF, Side states). Such a transient took 1.8 s to 2.0 s of
core time after the model load at tt, ss and sf (nominal delay decks of
2026-12-24), against 0.217 s for dfrtp_2's CLK to Q (Run figures in the
README).

Windows
-------

Each step is followed by a window counted from the end of its last ramp. The
window is sized from the cell's own output edges, measured once per cell and
corner by an edge deck for each delay arc. The edge deck runs the arc's own
transient at the quickest grid transition and at the lightest, middle and
heaviest grid loads, with windows of 1 ns plus 25 kOhm times the load, and
reads for each output edge the time from the end of the input ramp until the
output last enters the settled band (0.5% of the supply from its rail) and
the end band (10%), and its 20% to 80% time. The last entry counts, because an
output can reach a band and leave it again: on dfrtp_2's RESET_B to Q at
0.5 fF, Q first came within 0.5% at 183 ps after the ramp and stayed there
only from 209 ps. The slowest side state counts. Between the three loads each
figure is linear in the load, and beyond them it follows the nearest segment.

.. list-table::
   :header-rows: 1

   * - Step
     - Window
   * - measured edge
     - 1.2 times the arc's settled-band time at the load
   * - last measured edge of the transient
     - 1.2 times the arc's end-band time at the load
   * - preparation step naming an output level
     - 1.2 times the settled-band time of the arc from the driven pin, or of
       the slowest arc to that output edge where none starts at that pin
   * - any other preparation step
     - 1.2 times the quickest settled-band time at the lightest load

An output that does not enter the settled band before its calibration
window ends (the edge deck's ``settle`` or ``finish`` measurement finds no
crossing) runs the arc's edge deck again with every window doubled, at most
twice; any other failure, or a third, is an error. sdfxtp_1, whose Q is
driven by a _1 output stage, did not settle in 5.07 ns at 0.163 pF at ss and
sf, and settled with the windows doubled (library build of 2026-12-24). The
time step and the measured figures are the same in a widened deck; only its
windows and so its edge times change, and a deck that settles at once is
the same text as before the rule.

An edge deck figure that is missing, not positive, or does not grow with the
load is an error that names the edge deck. The figures and the edge decks'
hashes are written as a comment at the head of the cell in the fragment.

The settled band exists because the 10% end band does not prove that the next
edge starts from a settled output. On dfrtp_2 at tt, 10 ps and 0.322 pF, with Q
rising and the clock for the fall following, a window that just reached the
end band left Q 6% off its rail and read CLK to Q fall 6.1% short (737.2 ps
against 784.7 ps). At 1.5 times that window it read 0.74% short and at 2 times
0.09% short (ngspice 45, 2026-12-22, deck run by hand from the first build's
deck).

The middle load is there because the edges are not linear in the load. Through
the lightest and heaviest loads alone, the line under-read dfrtp_2's CLK to Q
fall at tt by up to 2% for the settled band and 10% for the end band, and the
design review found up to 19.6% for dfbbn_1's SET_B to Q_N at sf, which left
the margin of 1.2 almost used up. With the middle load the line under-reads
dfrtp_2's CLK to Q edges at tt by at most 3% at any grid load (end band of the
fall at 4.32 fF, 254 ps against 247 ps; survey of every grid load with the
first build's clock sequence, ngspice 45, 2026-12-22). RESET_B to Q was not
surveyed at every load.

The quickest settled-band time at the lightest load, 209 ps for dfrtp_2 at tt
(RESET_B to Q), gives a 251 ps window after a data or side-input step. With D
100 ps or more ahead of the clock, CLK to Q rise at 4.32 fF lay within 0.07 ps
of its value with D 2 ns ahead, and with RESET_B released 100 ps or more ahead,
within 0.02 ps (ngspice 45, 2026-12-22, deck run by hand). The design review
swept the data and reset leads of dfrtp_2, edfxtp_1, sdfxtp_1 and dfbbn_1 at
tt and ss, and at each cell's own window the delay moved by at most 0.64%
(1.2 ps).

A step that names no output level must leave every output at the level it had
when the step began, within the 10% band, or the point is an error. A step
that moves an output without saying so would otherwise get the short window
and go unchecked where no measured edge follows.

Time step
---------

``meas`` interpolates a crossing linearly between the simulator's time points,
so a coarse step widens a fast output transition. Each transient's largest step
is the quicker measured output edge of the arc at the load, rail to rail (its
20% to 80% time from the edge deck over 0.6), divided by 20 and held between
1 ps and 10 ps. The edge deck itself uses 20 ps plus 25 kOhm times the load in
place of the measured edge. For dfrtp_2 at tt the largest step is 1.71 ps
(CLK to Q) and 2.17 ps (RESET_B to Q) at the lightest load and 10 ps at the
heaviest. The table below was measured on the deck
typed out by hand in ``tests/cases`` (dfrtp_2 CLK to Q at tt, 10 ps input,
1.47 fF), run with ngspice 45 on 2026-12-22 at each ceiling.

.. list-table::
   :header-rows: 1

   * - Largest step (ps)
     - Q rise delay (ps)
     - Q rise transition (ps)
     - Q fall transition (ps)
   * - 0.2
     - 190.51
     - 26.19
     - 28.42
   * - 1
     - 190.50
     - 26.21
     - 28.42
   * - 3
     - 190.47
     - 26.35
     - 28.47
   * - 5
     - 190.42
     - 26.65
     - 28.66
   * - 10
     - 190.17
     - 27.19
     - 29.60

Tighter ``reltol`` or ``trtol``, ``chgtol`` or Gear integration at a 10 ps
ceiling left the rise transition between 27.6 ps and 28.6 ps, so the ceiling is
what sets the accuracy.

The first build estimated the edge as 20 ps plus 25 kOhm times the load,
which is close to the measured edge at the lightest loads and two to four
times too long from 4.3 fF on, where its ceiling read fall transitions up to
about 1.4% wide. At CLK to Q, 23 ps and 12.7 fF, a hand deck at a 0.25 ps ceiling
gives a fall transition of 55.15 ps, the measured-edge rule 55.27 ps and the
first build 55.90 ps, and for RESET_B to Q at 10 ps and 12.7 fF the hand deck
gives 57.77 ps, the rule 57.89 ps and the first build 58.53 ps (variants of
the deck in ``tests/cases`` with the point and ceiling changed, ngspice 45,
2026-12-22, not committed). Larger ceilings cost accuracy even at heavy loads,
because the input edge and the inner nodes need them too: at 10 ps and
0.322 pF a 20 ps ceiling read CLK to Q fall 0.39% long and 40 ps 0.84%, so the
10 ps ceiling stays (ngspice 45, 2026-12-22, the product's deck at six
ceilings).

Convergence check
-----------------

A point is accepted only when all of these hold. Any miss is an error that
names the deck, and no value is put in its place.

* ngspice exits without error and prints no ``failed`` or ``error`` line.
* Every ``meas`` finds its crossing and prints a value.
* Before each measured edge the output sits within 0.5% of the rail of the
  arc's stored state (Q at 1 before RESET_B falls, for example).
* At the end of each measured edge's window the output sits within 10% of the
  rail it switched to, and so does every output that a preparation step names
  at the end of that step's window.
* Over a preparation step that names no output level, every output stays
  within 10% of the rail it started at.

Delay is taken from the input's 50% crossing to the output's 50% crossing, and
transition from 20% to 80% divided by ``slew_derate_from_library`` (1.0 in the
hd library). Where an arc without ``when`` has several side states, the table
holds at each point the largest delay and the largest transition over them,
each taken on its own. A table is then an envelope of every state that the arc
allows, so no state drives a later stage with a slower edge than the library
gives. The two can come from different states: on dfrtp_2's RESET_B to Q at
1.5 ns and 4.32 fF, the states with CLK high are the slowest by 0.7 ps
(707.96 ps against 707.27 ps) while the states with CLK low fall 19% slower
(73.60 ps against 61.83 ps), and the table holds 707.96 ps with 73.60 ps (the
dfrtp_2 tt build of 2026-12-22).

Pin capacitance
---------------

Each input is ramped up and down with a 50 ps transition, once for every state
of the other inputs, and its capacitance is the charge drawn from its source
over the swing. ``rise_capacitance`` and ``fall_capacitance`` are the largest
over the states from the rising and falling ramps, and ``capacitance`` is their
mean.

Runner and cache
----------------

A build runs every ngspice session of a process over one pool of workers,
as many as there are cores and free GiB of memory, or ``--jobs``. A session
takes a free slot of the pool and runs in that slot's folder under
``build/run``, so two sessions never share a folder. One ``characterise``
process takes all the corners of a cell side by side. Within a corner the
constraint searches need only the edge windows, so they run beside the
delay decks, and at tt the delay sigma follows the delay decks beside them.
Where there are fewer decks than workers, a deck's points are split into
ranges of at least 25 transients, each run as an ngspice session of its own.
A Monte Carlo delay deck splits its samples instead, at least 10 a range
(Local sigma and LVF, Monte Carlo decks). A nominal search round splits into
ranges of at least 48 steps, about one model load's worth of steps at the
5 ps ceiling. The decks run together never open more sessions than workers.

Work is shared out by weight, the time steps that a unit's transients take
at least: each ``tran`` line's stop time over its step ceiling. A count of
transients calls a reset transient of dfrtp_2 (4.96 ns at a 2.17 ps ceiling)
equal to a clock one (1.45 ns at 1.71 ps), where it costs about 2.8 times as
much; split by count, the slice's two delay sigma decks ran their reset
sessions for 300 s against 140 s for the clock ones and set the build's wall
time (a run of ``make slice`` at 6 workers with each session's start and end
printed, 2026-12-23, not committed). The Monte Carlo delay decks, whose
sessions run for minutes, leave one slot in four of a pool of four or more to
the rest, because a search round waits for its slowest session and the
rounds are the longest chain of a build. The text of
a range is the deck's text with only that range's points, which keep their
numbers, and a split and an unsplit run print identical values. A range whose
session fails fails its deck, and no other range's values stand in for it.

A deck's output is cached in ``build/cache`` under the SHA-256 of the deck
text, the ngspice version and the digest of every model file that the ``.lib``
line reaches, and each range under the same hash and its range, so that a
build resumes where it stopped. Beside each cached output lies the cost of
the sessions that made it (sessions, transients, core time and model
loads), and the run records of the constraint searches and the off-grid
check give that cost, so that a record written from the cache still tells
what its decks cost; an output cached before these records has none, and the
record counts such decks apart. A record that cannot be read is an error.
The run summary prints, for each kind of deck, the sessions, the transients
and the user and system time that ngspice spent, read from each process as it
ends, and apart from it the time spent loading the models: every deck prints
``ogsigma-loaded`` as the first line of its control block, and the runner
reads the session's user and system time from ``/proc`` when that line
arrives. A session without the line fails. A session spends about 3.6 s of
core time loading the tt models before its first transient, which is why
ranges are not cut shorter. It also prints the wall time of each fragment and
of the process.
