Corners and global spread
=========================

Corners
-------

The global spread comes from five process corners at the typical supply and
temperature, 1.80 V and 25 °C, so that the spread between them is process
alone. ``corners.toml`` declares each corner by the speed of its pMOS and its
nMOS (``typical``, ``fast`` or ``slow``; any other word is an error) and by its
role: ``nominal`` for tt, ``global`` for ff, ss, fs and sf.

The kit adapter (``section`` in ``src/kit.rs``) is the one place that turns the
speeds into the name of a section of ``libs.tech/combined/sky130.lib.spice``.
Sky130 writes the pMOS letter first, so a fast pMOS with a slow nMOS is ``fs``.
The kit's own parameter file of that section, read in a unit test, raises the
nMOS threshold (``sw_vth0`` of ``nfet_01v8`` +0.027 V) and cuts its mobility
(``sw_u0`` -5%), and the characterised tables agree (the skew reading, below).

Each corner's decks load that corner's section with one ``.lib`` line and no
other. A test writes every deck of dfrtp_2 (edge, delay and capacitance) at
all five corners and fails on a second ``.lib`` line, another section, or a
Monte Carlo switch. Each corner measures its own output edges for its windows
and its own time steps; only the index grids, thresholds and driver waveform
come from the kit's tt library, whose grids every corner shares.

The window margins, the calibration windows and the time-step rule
(Measurement, Windows and Time step) were surveyed at tt alone. At the other
corners they rest on the checks that every point passes (Measurement,
Convergence check) and on signoff's ``arcs``, which passed all 15 items at
each of the five corners on the build of 2026-12-22.

``make lib`` writes one library a corner, ``liberty/ogsigma_hd__C_025C_1v80.lib``
for C in tt, ff, ss, fs and sf. The global corners carry NLDM tables and no
``ocv_sigma_*`` groups; local sigma is characterised at tt alone and stands on
the list for the others.

Comparison with the kit
-----------------------

The kit ships Liberty for the hd library at tt_025C_1v80 and at ff and ss
corners of other supplies and temperatures (ff_n40C_1v95, ss_100C_1v60 and
others), and none at fs or sf. signoff's ``reference`` check therefore has
nothing to compare at ff, ss, fs and sf at 1.80 V and 25 °C, and says so in a
note for each; it compares no corner with a kit table of other conditions, so
no ``unlike_kit`` is set. signoff's ``arcs`` check simulates every corner again
from its own section, and that is what holds the global corners' tables.

Skew reading
------------

A fast pMOS pulls an output up sooner and a fast nMOS pulls it down sooner.
``ogsigma skew`` reads the rise and fall transitions of dfrtp_2's CLK to Q at
the largest grid load (0.322 pF), at every input transition, from the libraries
of the nominal corner and of the two global corners with mixed speeds, which it
finds by their declared speeds and not by name. It fails unless the rise
transition is shorter at the fast-pMOS corner than at tt and longer at the
slow-pMOS corner, and the fall transition the reverse, each strictly. CI runs
it on the slice it builds and on the committed libraries. With the section
names spelled nMOS first (a planted fault), the fast-pMOS corner would load
the ``sf`` models and both orders would turn round.

The dfrtp_2 build of 2026-12-22 (``make lib``, ngspice 45) read at 0.322 pF and
every input transition:

.. list-table::
   :header-rows: 1

   * - table
     - fs
     - tt
     - sf
   * - rise_transition
     - 1431.18 ps
     - 1699.54 ps to 1699.55 ps
     - 2031.58 ps to 2031.59 ps
   * - fall_transition
     - 772.50 ps to 772.52 ps
     - 689.71 ps to 689.73 ps
     - 623.45 ps to 623.47 ps

The delays do not follow the output edge alone. CLK to Q rise at 10 ps and
0.5 fF is 4.44 ps slower at fs than at tt; from 37 fF on, fs is the quicker.
The likely reading is that the inner stages, where slow nMOS devices switch
too, weigh most at light loads and the output pMOS at heavy ones; the inner
nodes were not traced to confirm it.

Global spread report
--------------------

``ogsigma spread`` (``make report``) writes ``reports/global_spread.md``: for
every delay, transition and constraint table of each cell in the tt library,
the shift of each global corner's value from tt's at every table point, in ps,
with the corner of the largest and of the smallest shift, and a summary line a
table with the largest and smallest shift over all its points. It reads the
libraries of the five corners and records the SHA-256 of each. A corner whose
tables differ in number, grid or shape from tt's is an error. CI writes the
report again from the committed libraries and fails when it differs from the
committed one.

A test reads two entries of the committed report (CLK to Q ``cell_rise`` at
1.5 ns and 0.322 pF, ss less tt, and ``fall_transition`` at 10 ps and 0.5 fF,
sf less tt) and compares each with a subtraction of the two libraries' values,
read there as plain text without the Liberty reader, within 0.01 ps.

In the build of 2026-12-22 the largest shift of CLK to Q ``cell_rise`` is
+400.25 ps at ss (1.5 ns, 0.322 pF) and the smallest -189.42 ps at fs (10 ps,
0.322 pF); RESET_B to Q ``cell_fall`` spreads from -231.39 ps (ff) to
+264.37 ps (ss), both at 1.5 ns and 0.322 pF.
