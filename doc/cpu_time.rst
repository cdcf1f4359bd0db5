CPU time of the whole-modulator run
===================================

The modulator bench simulates the whole circuit (about 1,900 MOS devices) from a supply ramp through
reset, calibration and 144 conversion cycles, 18.1 us of transient in all. Every run is one ngspice
thread on this machine (8 cores, shared with other runs while these figures were taken).

Timing before the bench was written
-----------------------------------

A 20-cycle run of the whole circuit at ss (1.71 V, -40 C) was timed first, from a deck built by
benches/modulator.py with the stop time cut to 2.2 us. It covers the supply ramp, reset and the
first cycles of calibration, so its cycles carry no loop activity.

.. list-table::
   :header-rows: 1

   * - Solver settings
     - Span
     - CPU time
     - CPU per cycle
   * - sparse solver, reltol 1e-3, time step 0.2 ns (first try)
     - 0.5 us at ss
     - 206 s
     - about 40 s
   * - KLU, reltol 1e-3, time step 2 ns
     - 2.2 us at ss
     - 324 s
     - 16 s
   * - KLU, reltol 3e-3, chgtol 1e-13, time step 2 ns (as committed)
     - 2.2 us at ss
     - 136 s
     - 6.8 s

The first try included a quantizer whose supply was cut off (doc/failures/supply_node_parameter.md),
so its comparators did not switch. The last row is the circuit as committed.

At the plan's budget of 8 CPU minutes for about 180 cycles (2.7 s a cycle) the run is over budget by
a factor of about 2.5. Almost all time steps fall in the 10 ns after each clock edge, where the
phases, the comparators and the DAC switches move one after another.

Loose charge tolerance
----------------------

The bench sets `reltol=3e-3 chgtol=1e-13` to cut the time steps at the edges. It was compared with
ngspice's defaults on a 5 us run at tt with a DC input of +0.25 FS, reading the 21 output codes after
calibration:

.. list-table::
   :header-rows: 1

   * - Settings
     - CPU time
     - Mean of 21 codes
   * - defaults (reltol 1e-3, chgtol 1e-14)
     - 689 s
     - 9.476
   * - reltol 3e-3, chgtol 1e-13 (committed)
     - 308 s
     - 9.571
   * - reltol 3e-3, chgtol 1e-12
     - 172 s
     - 9.619

The ideal mean at +0.25 FS is 9.5. The three runs give different code sequences, as any change of
the time steps does in a sigma-delta loop, and means that agree within one code in 21. The 128-cycle
mean of the bench is bounded by the change of the first integrator's state over the window, about
0.2% FS, as long as the run conserves charge, so the committed setting was kept. The settling, ota
and trim decks keep their own, tighter settings.
