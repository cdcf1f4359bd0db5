CPU time
========

The modulator bench simulates the whole circuit (about 1,900 MOS devices) from a supply ramp through
reset, calibration and 144 conversion cycles, 18.1 us of transient in all. Every run is one ngspice
thread on this machine (8 cores, shared with other runs while these figures were taken).

Timing before the bench was written
-----------------------------------

A 20-cycle run of the whole circuit at ss (1.71 V, -40 C) was timed first, from a deck built by
benches/modulator.py with the stop time cut to 2.2 us. It covers the supply ramp, reset and the
first cycles of calibration.

.. list-table::
   :header-rows: 1

   * - Solver settings
     - Span
     - CPU time
     - CPU per cycle
   * - sparse solver, time step 0.2 ns (first try)
     - 0.5 us at ss
     - 206 s
     - about 40 s
   * - KLU, time step 2 ns
     - 2.2 us at ss
     - 324 s
     - 16 s
   * - KLU, time step 2 ns, xtrtol 7 (as committed)
     - 2.2 us at ss
     - 138 s
     - 6.9 s

The first two rows ran with a quantizer whose supply was cut off (doc/failures/supply_node_parameter.md),
so their comparators did not switch. Almost all time steps fall in the 10 ns after each clock edge,
where the phases, the comparators and the DAC switches move one after another. ngspice drops trtol
to 1 for a deck with XSPICE devices (the bridges and d_cosim), which about doubles the time steps, so
the bench sets xtrtol back to 7.

Tolerance check
---------------

Looser tolerances were tried on a 5 us run at tt with a DC input of +0.25 FS and compared on the 21
output codes after calibration. The ideal mean is 9.5.

.. list-table::
   :header-rows: 1

   * - Settings
     - CPU time
     - Mean of 21 codes
     - Code pattern
   * - defaults
     - 689 s
     - 9.476
     - regular (9, 10, 10, 9)
   * - reltol 3e-3, chgtol 1e-13
     - 308 s
     - 9.571
     - irregular
   * - reltol 3e-3, chgtol 1e-12
     - 172 s
     - 9.619
     - irregular
   * - reltol 3e-3, chgtol 1e-13, xtrtol 7
     - 181 s
     - 9.381
     - irregular, codes from 5 to 12
   * - defaults, xtrtol 7 (committed)
     - 334 s
     - 9.524
     - regular (9, 10, 10, 9)

The loose settings let the loop wander by several codes, so the bench keeps the default tolerances
and only restores trtol.

Whole runs in CI
----------------

In the `make test` run on commit 1d2edd9 (a fresh clone, 8 runs at a time on 8 cores), a modulator run
took about 20 minutes of wall time, about 6.6 s a cycle, and a cal run about 9 minutes. Both are over
the plan's budgets of 8 and 1.5 CPU minutes, and the trim deck (about 100 s a run) is over its
budget of 1 minute. The whole of `.ci/run` took 82 minutes of wall time (521 CPU minutes) on 8 cores, against the plan's 30 minutes.
