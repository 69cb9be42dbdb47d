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

One transient holds every edge of an arc at a grid point. The inputs start at
the arc's listed levels, the preparation edges bring the stored state that the
arc needs, and then the measured edge follows for each output edge and each
side-input state in turn. A preparation edge has a 50 ps transition. The input
ramp follows the reference library's ``normalized_driver_waveform``, so a full
swing lasts the index transition divided by 0.6 on the hd library's linear
ramp.

Every edge is followed by a settle window of 0.5 ns, twice the input's full
swing, and ``settle_ohms`` times the load (25 kOhm for dfrtp_2). The window
must hold the output's whole edge at the slowest corner.

Time step
---------

``meas`` interpolates a crossing linearly between the simulator's time points,
so a coarse step widens a fast output transition. Each transient's largest step
is the expected output edge (20 ps plus ``settle_ohms`` times the load) divided
by 20, held between 1 ps and 10 ps. The table below was measured on the deck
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

Convergence check
-----------------

A point is accepted only when all of these hold. Any miss is an error that
names the deck, and no value is put in its place.

* ngspice exits without error and prints no ``failed`` or ``error`` line.
* Every ``meas`` finds its crossing and prints a value.
* Before each measured edge the output sits within 10% of the rail of the
  arc's stored state (Q at 1 before RESET_B falls, for example).
* At the end of the window the output sits within 10% of the rail it switched
  to.

Delay is taken from the input's 50% crossing to the output's 50% crossing, and
transition from 20% to 80% divided by ``slew_derate_from_library`` (1.0 in the
hd library). Where an arc without ``when`` has several side states, the table
holds at each point the side state with the largest delay, with its own
transition.

Pin capacitance
---------------

Each input is ramped up and down with a 50 ps transition, once for every state
of the other inputs, and its capacitance is the charge drawn from its source
over the swing. ``rise_capacitance`` and ``fall_capacitance`` are the largest
over the states from the rising and falling ramps, and ``capacitance`` is their
mean.

Runner and cache
----------------

The runner starts one ngspice process per worker, each in its own folder under
``build/run``, with as many workers as there are cores and free GiB of memory,
or ``--jobs``. A deck's output is cached in ``build/cache`` under the SHA-256
of the deck text, the ngspice version and the digest of every model file that
the ``.lib`` line reaches. The run summary prints the number of transients,
the wall time and the core seconds spent in ngspice.
