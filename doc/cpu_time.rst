CPU time
========

The modulator bench simulates the whole circuit from a supply ramp through reset, calibration and
the 144 cycles that its measurement reads. The first cut has 1,794 MOS devices, 1,065 of them in the
fifteen comparators, 512 in the sixteen DAC units and 92 in clkgen. In a profile of that run about
77% of the CPU time is spent loading the matrix (evaluating every device at every Newton iteration)
and 11% factoring it, so the CPU time is close to the number of devices times the number of Newton
iterations. The iterations are the time points, accepted and rejected, times the iterations each
point takes. Every lever below therefore removes devices, time points or cycles, and none changes a
measurement or a row.

Method
------

A profile run stops a fixed number of clock cycles after power-up and prints its cost instead of its
figures::

  signoff sim signoff/gemsig.toml modulator --corner ss --at vin_fs=0.25 --at cycles=20 --out build/NAME

which ``make profile CORNER=ss VIN=0.25`` runs.

With ``cycles`` set, benches/modulator.py writes the same deck with the stop time at
``RAMP + cycles x PERIOD`` (2.2 us for 20 cycles) and ``rusage all`` after the run, and prints the
CPU time of ngspice, the accepted and rejected time points and the Newton iterations. No row names
``cycles``, so ``signoff run`` never sets it. The first-cut figures below come from the deck that the
committed bench wrote, cut the same way by hand. The position of the points in the clock cycle comes
from the time column of modulator.txt, which holds every accepted point, counted in windows after
each rising and falling edge of CLK (p2 ends after the rising edge, p1 after the falling edge).
Rejected points and iterations are counted by ngspice for the whole run only, so their position
in the cycle was not measured.

The CPU seconds were taken on this machine (8 cores) while five to eight other simulations ran, and
the same deck varied by about 5% between runs. The iteration counts do not depend on the machine,
so the levers are compared on both.

Profile of the first cut
------------------------

.. list-table:: Cost at ss (1.71 V, -40 C), +0.25 FS
   :header-rows: 1

   * - Run
     - Cycles
     - Accepted points a cycle
     - Rejected points a cycle
     - Iterations a point
     - CPU a cycle
     - CPU
   * - modulator, 20-cycle profile
     - 20
     - 173
     - 48
     - 4.6
     - 14.7 s
     - 295 s
   * - modulator, whole run
     - 181
     - 168
     - (not counted)
     - (not counted)
     - about 13 s
     - about 40 min
   * - cal, whole run
     - 123
     - 152
     - 51
     - 4.5
     - 9.0 s
     - 18.4 min

.. list-table:: Accepted time points a cycle after each clock edge, modulator at ss, 19 whole cycles of the 20-cycle profile
   :header-rows: 1

   * - Window after the edge
     - 0 to 0.5 ns
     - 0.5 to 1.5 ns
     - 1.5 to 3 ns
     - 3 to 6 ns
     - 6 to 12 ns
     - 12 to 25 ns
     - 25 to 50 ns
   * - CLK rises (p2 ends, p1 starts)
     - 7.1
     - 8.9
     - 12.2
     - 12.3
     - 18.2
     - 6.9
     - 15.1
   * - CLK falls (p1 ends, comparators fire, p2 starts)
     - 7.0
     - 9.6
     - 8.4
     - 16.5
     - 21.9
     - 6.8
     - 15.9

The cal row comes from the deck that benches/cal.py writes, run without mismatch with
``rusage all`` in place of ``rusage time``. Its quantizer, ladder and clkgen have 1,157 MOS devices,
and its cost a point is in proportion to that count.

The figures show four things:

- About 120 of the 167 points a cycle fall in the 12 ns after the two clock edges. There the phases,
  their complements and delayed copies, the latch clock, the comparators and the DAC switches move
  one after another, and each gate transition of a chain costs about five points.
- The other 45 points fall in the quiet part of each phase and were set by the 2 ns step limit,
  because ngspice takes the print step of ``.tran 2n`` as the largest step when no limit is given.
- Every rejected point is rejected on truncation error. With ``itl4=30`` instead of 10 the counts
  of points, rejected points and iterations were exactly the same.
- Calibration and conversion cycles cost the same (167.6 and 169.4 points a cycle in the whole run),
  so a 20-cycle profile stands for the whole run.

Levers
------

Each lever was measured on the 20-cycle profile at ss, on top of the 10 ns step limit where the
table says so. A lever was kept only where the codes of a whole run at tt, +0.25 FS, did not change
(next section).

.. list-table:: Levers on the 20-cycle profile at ss
   :header-rows: 1

   * - Lever
     - Accepted points a cycle
     - Rejected a cycle
     - Iterations a cycle
     - CPU a cycle
     - Kept
   * - first cut
     - 173
     - 48
     - 1,026
     - 14.7 s
     -
   * - step limit 10 ns (``.tran 2n STOP 0 10n``)
     - 150
     - 48
     - 957
     - 14.2 s
     - yes
   * - and itl4=30
     - 150
     - 48
     - 957
     - 13.8 s
     - no, no change
   * - and method=gear
     - 264
     - 105
     - 1,616
     - 23.8 s
     - no, slower
   * - and bypass=1
     - 151
     - 49
     - 991
     - 13.8 s
     - no, within the spread of the machine
   * - and vntol=1e-5, abstol=1e-10
     - 148
     - 48
     - 932
     - 15.0 s
     - no, within the spread of the machine
   * - and xtrtol=14
     - 100
     - 19
     - 671
     - 9.2 s
     - no, codes at tt
   * - and clkgen with 80 MOS, feedback delay at L = 1.55 um
     - 129
     - 43
     - 848
     - 11.9 s
     - no, codes at tt
   * - and clkgen with 80 MOS, feedback delay at L = 1.6 um
     - 134
     - 46
     - 966
     - 14.2 s
     - no, codes at tt

The clkgen version with 80 MOS had the same ports and the first cut's phases within 0.07 ns at all
nine corner and temperature points of a standalone deck with lumped loads. Its feedback delay was
two inverters of L = 1.55 um instead of four of L = 1 um, and its calibration buffer two inverters
instead of four. It removed about 20 points a cycle, but it spread the codes at tt (next section) and
is not used. The failure notes hold its record.

The run now also stops as soon as its measurement is complete. It pauses when cal_done rises, and
then runs the 16 settling cycles, the 128 averaging cycles and two more. A calibration of any length
up to the specification's 64 cycles is still recorded in full, where the first cut ran a fixed 30
cycles of allowance. A run with the typical 22 cycles of calibration simulates 17.3 us instead of
18.1 us (173 clock periods instead of 181).

Two more levers were not taken. An earlier reset release saves about one cycle in a hundred, which
is not worth a change to the calibration's start-up. The delayed phases could rise together with p1
and p2, because they only need to lag at the falling edge, and that would merge two of the edge
groups, but it changes the phases.

Codes at tt
-----------

Every option and every change to clkgen was checked on whole runs at tt, +0.25 FS, against the
first cut, on the codes that the bench averages (ideal mean 9.5). Without mismatch the quantizer
input comes within a few millivolts of a threshold in many cycles, so a small change in timing or in
the truncation error flips single decisions and the loop then shifts its 9, 10 pattern. The check
therefore looks at the mean and at the spread of the codes, not at each cycle.

.. list-table:: 128 averaged codes of whole runs at tt, +0.25 FS
   :header-rows: 1

   * - Run
     - Mean code
     - Codes
     - Codes other than 9 and 10
     - CPU
   * - first cut
     - 9.5078
     - 8 to 11
     - 16
     - about 43 min
   * - step limit 10 ns, clkgen with 80 MOS (K at L = 1.55 um), stop after the window
     - 9.5078
     - 7 to 11
     - 30
     - about 34 min
   * - the same and xtrtol=10
     - 9.5156
     - 7 to 12
     - 59
     - 25.4 min
   * - the same and xtrtol=14
     - 9.5000
     - 8 to 11
     - 14
     - 22.1 min

At xtrtol=10 the loop wanders (codes from 7 to 12, 59 of 128 away from 9 and 10), while xtrtol=14
happened to give a pattern as regular as the first cut's. A truncation tolerance whose effect on the
codes is not even monotonic cannot be bounded by one check at one corner, so neither value is used
and the bench keeps xtrtol=7.

The second row spread more than the first cut, so the step limit and the clkgen change were checked
one at a time on the first 64 of the averaged codes.

.. list-table:: First 64 averaged codes at tt, +0.25 FS
   :header-rows: 1

   * - Run
     - Mean code
     - Codes
     - Codes other than 9 and 10
   * - first cut
     - 9.5000
     - 8 to 11
     - 4
   * - step limit 10 ns alone
     - 9.5156
     - 9 and 10
     - 0
   * - clkgen with 80 MOS (K at L = 1.55 um) alone
     - 9.5000
     - 8 to 11
     - 15
   * - both
     - 9.5000
     - 7 to 11
     - 17
   * - both, with the clkgen delay at L = 1.6 um
     - 9.4844
     - 7 to 11
     - 8

The step limit keeps the pattern. The clkgen change spread it, although the standalone deck showed
the same timing at ss within 0.01 ns. In the modulator at ss the same change shortened the time from
the latch clock to p2 (the comparators' decision window) from 2.67 ns to 2.56 ns, because the real
loads and supply differ from the lumped ones. A longer delay (L = 1.6 um, window 2.64 ns) spread the
codes less but still gave a 7. The bench therefore keeps the step limit and the first-cut clkgen.

Whole runs and CI
-----------------

The whole runs at tt give the saving on a whole run. The first cut took about 43 CPU minutes for
181 cycles (14.4 s a cycle). With the step limit and the new stop, the 109-cycle check run took
11.8 s a cycle, so a whole run of 173 cycles takes about 34 minutes, 22% less. The same levers
gave 7% fewer iterations a cycle on the 20-cycle profile at ss. A small change in timing moves the
cost of a run by up to 12% (on the 20-cycle profile at ss, the 80-MOS clkgen took 848 iterations a
cycle with its delay at L = 1.55 um and 966 at L = 1.6 um), mostly through the comparators that
calibration leaves balanced within a fraction of a millivolt, whose decisions take many Newton
iterations. A single run therefore does not resolve savings of a few percent, and the saving of a
whole run lies between these two figures.

These CPU times are about twice those of the CI record in the table below, which was taken on the
same kind of machine with 8 runs at a time (a modulator run took about 20 minutes there and about 40
here). The estimate scales that record by the savings measured here. For the modulator the range
runs from the saving of the whole runs at tt to that of the 20-cycle profile at ss, with the new
comparator's cost from the profile in the last section (3% more iterations, 12% more CPU a cycle).
For the cal bench it adds the new comparator's 6% more devices to the record.

.. list-table:: CPU minutes of one CI run, first cut and estimate with the new comparator
   :header-rows: 1

   * - Benches
     - Runs
     - First cut (CI record)
     - Estimate
   * - modulator
     - 9
     - 180
     - 145 to 180
   * - cal, before its rewrite
     - 30
     - 270
     - about 290
   * - trim, ota, settle and the planted fault
     - 36
     - about 70
     - about 70
   * - whole CI run
     -
     - 521 (82 min on 8 cores)
     - about 505 to 540 (at least 63 min on 8 cores)

A modulator run at ss is estimated at 16 to 20 CPU minutes on the machine of the CI record, which is
at the budget of 20 and not at the aim of 10 to 12, and about 32 to 39 minutes on this machine under
load. The whole CI run stays over its 45 minutes, and the cal bench alone is more than half of it:
at 18 CPU minutes a run at ss here (budget 4) it needs a cut of about five times, which only its
rewrite can give. Further cuts in the modulator need fewer devices that only switch. The 16 DAC
units carry 20 MOS each of gating logic (two inverters on the bit inputs, two NAND3 with p2d and two
output inverters), 320 in all or 17% of the modulator's devices. NOR2 gates on p2db (which clkgen
already makes) and the two latch outputs would save 128 of them and one gate stage at every p2d
edge, on condition that the comparator's output latch never holds both outputs low.

Comparator with preamplifiers
-----------------------------

The comparator with a preamplifier ahead of each StrongARM (cmp_unit of 75 MOS instead of 71, and
22 MOS of trim levels and preamplifier bias in the ladder) takes the modulator from 1,794 to 1,876
MOS. The plan allows its CPU a cycle to grow by at most 25%. Both runs of each pair used the same
bench (10 ns step limit, stop after the window) and the same clkgen, and differ only in the
quantizer. The command is the profile run above::

  make profile CORNER=ss VIN=0.25

.. list-table:: 20-cycle profile at ss, first-cut comparator and comparator with preamplifiers
   :header-rows: 1

   * - clkgen
     - Comparator
     - Accepted points a cycle
     - Rejected a cycle
     - Iterations a cycle
     - CPU a cycle
   * - first cut (kept)
     - first cut
     - 147.3
     - 47.9
     - 962
     - 13.42 s
   * - first cut (kept)
     - preamplifiers
     - 151.1
     - 47.0
     - 994
     - 14.99 s (+12%)
   * - 80 MOS, delay at L = 1.55 um
     - first cut
     - 128.2
     - 42.7
     - 853
     - 12.39 s
   * - 80 MOS, delay at L = 1.55 um
     - preamplifiers
     - 128.8
     - 42.0
     - 880
     - 13.42 s (+8%)
   * - 80 MOS, delay at L = 1.6 um
     - first cut
     - 134.4
     - 45.9
     - 966
     - 14.23 s
   * - 80 MOS, delay at L = 1.6 um
     - preamplifiers
     - 126.8
     - 41.9
     - 838
     - 12.75 s (-10%)

With the clkgen that the bench keeps, the new comparator costs 3% more iterations and 12% more CPU
a cycle, for 4.6% more devices, inside the 25% that the plan allows. With either 80-MOS clkgen the
change was -10% to +8%, which is the spread that any change in timing gives. These profiles cover calibration cycles, where the comparators decide on
balanced inputs. No whole run was made with the new comparator.

Merged circuit and the rewritten cal bench
------------------------------------------

The figures above were taken before the rebuilt comparator, the drawn integ1 and the rewritten cal
bench came together. The runs below were made on the merged circuit on this machine, with two or
three simulations at a time.

.. list-table:: Runs of the merged circuit
   :header-rows: 1

   * - Run
     - Cycles
     - Accepted points a cycle
     - Rejected a cycle
     - Iterations a point
     - CPU a cycle
   * - modulator at ss, 20-cycle profile, extracted integ1
     - 20
     - 161.9
     - 59.6
     - 4.66
     - 19.6 s
   * - modulator at ss, 20-cycle profile, schematic integ1
     - 20
     - 149.4
     - 47.7
     - 4.76
     - 14.4 s
   * - cal at tt, 4-bit probe, two seeds
     - 89
     - 139
     - (not counted)
     - (not counted)
     - 9.4 to 9.8 s

The extracted integ1 adds its wiring capacitance (about 310 fF on each top-plate node and 230 fF on
each summing node) and costs 36% more CPU a cycle. The modulator bench therefore keeps integ1 as its
schematic, and the ota and settle benches and signoff/integ1.toml hold the extracted one.

The cal bench probes only after the trim (the untrimmed offsets are taken back through the codes),
measures the adder's gain in the run, and bisects each comparator with three decisions, so a run is
2 cycles of start-up, 22 of search, 3 of gain step and settling, 45 of probe and 2 more, 74 in all
against 123 for the first cut. Without `rshunt` its switched nodes took about 12.7 Newton iterations
a point (doc/failures/switched_node_iterations.md), and the first whole run was stopped at 40 CPU
minutes.

Clock phases from bench sources
-------------------------------

The cal bench does not test clkgen, which the modulator bench simulates whole, so its phases come
from bench sources. A first version changed the comparators' decisions at the same mismatch sample
(below), and the cause was the simulator's step across the decisions, with clkgen as with the
sources. The bench keeps the sources together with the decision breakpoints of the next section.

Every phase with a load in the cal bench (p1, p2, p2b, p2d, p2db, pa, pab and lat)
was a behavioural source with tanh edges, driving through 200 ohm into clkgen's 40 fF wire estimate
and the real switches. The resistor lies between the on-resistance of the nfet (140 ohm) and of the
pfet (300 ohm) of clkgen's output inverters at tt. Each edge had the delay from its clock edge and
the 10-90% time that clkgen gives at the same node of the same bench at the run's corner, from the
table below. p1b, p1d and p1db have no load in the cal bench and were not driven. CAL reached calo
and calob through two inverters of kit devices sized as clkgen's output buffer (nfet 3.36 um, pfet
6.72 um), placed after the quantizer. The bench lost clkgen's 92 MOS and gained 4. Each run measured
its own phase nodes and failed when the mean delay of an edge missed clkgen's by more than 100 ps or
its 10-90% time by more than 0.5 ns.

clkgen's edges
~~~~~~~~~~~~~~

The table gives clkgen's edges at its output nodes in the cal bench of commit 7b61c9d at seed 1, with
those nodes added to the saved vectors::

  signoff sim signoff/gemsig.toml cal --corner tt --samples 2 -j 2 --out build/calphase/old_tt

The tt and ss figures are means over the 71 cycles from reset release to the end of a whole run. The
ff figures come from the first 10 cycles (7 measured) of the same deck with the ff header, because
no whole run at ff fitted in the time. At tt the first 10 cycles agree with the whole run within
60 ps. Delays are from the 50% crossing of the clock edge named, those of calo and calob from the
fall of CAL, in ns.

.. list-table:: clkgen's edges in the cal bench, delay and 10-90% time in ns
   :header-rows: 1

   * - Edge
     - After
     - tt delay
     - tt 10-90%
     - ss delay
     - ss 10-90%
     - ff delay
     - ff 10-90%
   * - p2 falls
     - CLK rise
     - 0.40
     - 0.33
     - 0.50
     - 0.18
     - 0.35
     - 0.36
   * - p2b rises
     - CLK rise
     - 0.44
     - 0.16
     - 0.54
     - 0.16
     - 0.27
     - 0.32
   * - p2d falls
     - CLK rise
     - 1.51
     - 0.27
     - 1.76
     - 0.38
     - 1.34
     - 0.22
   * - p2db rises
     - CLK rise
     - 1.55
     - 0.35
     - 1.89
     - 0.41
     - 1.36
     - 0.29
   * - pa rises
     - CLK rise
     - 1.59
     - 0.37
     - 1.93
     - 0.39
     - 1.40
     - 0.30
   * - pab falls
     - CLK rise
     - 1.74
     - 0.29
     - 2.07
     - 0.25
     - 1.52
     - 0.23
   * - p1 rises
     - CLK rise
     - 3.76
     - 0.36
     - 4.50
     - 0.41
     - 3.30
     - 0.24
   * - p1b falls
     - CLK rise
     - 3.83
     - 0.27
     - 4.57
     - 0.37
     - 3.32
     - 0.27
   * - p1d rises
     - CLK rise
     - 4.97
     - 0.20
     - 5.96
     - 0.24
     - 4.34
     - 0.17
   * - p1db falls
     - CLK rise
     - 5.08
     - 0.15
     - 6.10
     - 0.15
     - 4.43
     - 0.13
   * - lat falls
     - CLK rise
     - 5.10
     - 0.17
     - 6.12
     - 0.18
     - 4.46
     - 0.17
   * - p1 falls
     - CLK fall
     - 0.24
     - 0.31
     - 0.52
     - 0.29
     - 0.23
     - 0.27
   * - p1b rises
     - CLK fall
     - 0.44
     - 0.15
     - 0.64
     - 0.08
     - 0.24
     - 0.32
   * - p1d falls
     - CLK fall
     - 1.46
     - 0.30
     - 1.82
     - 0.36
     - 1.34
     - 0.20
   * - p1db rises
     - CLK fall
     - 1.56
     - 0.47
     - 2.13
     - 0.22
     - 1.37
     - 0.25
   * - lat rises
     - CLK fall
     - 1.58
     - 0.47
     - 2.15
     - 0.32
     - 1.42
     - 0.30
   * - pa falls
     - CLK fall
     - 3.96
     - 0.26
     - 4.83
     - 0.27
     - 3.40
     - 0.28
   * - p2 rises
     - CLK fall
     - 3.97
     - 0.33
     - 4.86
     - 0.40
     - 3.45
     - 0.32
   * - p2b falls
     - CLK fall
     - 4.01
     - 0.20
     - 4.88
     - 0.25
     - 3.44
     - 0.25
   * - pab rises
     - CLK fall
     - 4.05
     - 0.21
     - 4.94
     - 0.29
     - 3.47
     - 0.24
   * - p2d rises
     - CLK fall
     - 5.06
     - 0.22
     - 6.19
     - 0.23
     - 4.41
     - 0.18
   * - p2db falls
     - CLK fall
     - 5.17
     - 0.17
     - 6.30
     - 0.16
     - 4.52
     - 0.16
   * - calo falls
     - CAL fall
     - 0.17
     - 0.11
     - 0.21
     - 0.08
     - 
     - 
   * - calob rises
     - CAL fall
     - 0.25
     - 0.10
     - 0.30
     - 0.10
     - 
     - 

ngspice takes two or three time points across most of these edges, in clkgen as with the sources,
so one edge is placed only within 0.1 to 0.5 ns (the spread over a run) and the 10-90% times are
as coarse. At tt the means of seeds 1 and 2 differ by up to 90 ps (the rise of p2db), through the
mismatch of clkgen's own devices. The windows that the quantizer and the adder depend on are
differences of these delays. The table gives them for clkgen and for the bench sources at seed 1
(ff from the first 10 cycles of each bench).

.. list-table:: Windows in ns, clkgen and bench sources
   :header-rows: 1

   * - Window
     - tt, clkgen
     - tt, sources
     - ss, clkgen
     - ss, sources
     - ff, clkgen
     - ff, sources
   * - p1 falls to p2 rises (non-overlap)
     - 3.73
     - 3.70
     - 4.34
     - 4.36
     - 3.23
     - 3.20
   * - p2 falls to p1 rises (non-overlap)
     - 3.36
     - 3.34
     - 4.00
     - 3.99
     - 2.96
     - 2.90
   * - lat rises to p2 rises (decision window)
     - 2.38
     - 2.37
     - 2.71
     - 2.75
     - 2.04
     - 2.06
   * - p2 rises to p2d rises
     - 1.09
     - 1.08
     - 1.33
     - 1.31
     - 0.96
     - 0.93

With the bench sources the delays agreed within 50 ps at tt,
25 ps at ss and 59 ps at ff (the fall of p1, which drives the ladder's switches, lags most). The
worst 10-90% time is the fall of lat (the latch reset, 5 to 6 ns after the rising clock edge), which
ngspice crosses in one or two steps of 0.4 to 0.6 ns because little else moves then: 0.24 ns over
clkgen's at tt, 0.36 ns at ss and 0.25 ns at ff. The rise of lat, which fires the comparators, is
resolved finely in both benches.

A pwl or pulse source was tried first. It puts a breakpoint at both ends of every edge, 32 a cycle,
and ngspice restarts from a short step at each. In the first 10 cycles at tt it took 237 accepted
points a cycle against 133 with clkgen, where the behavioural sources took 104
(doc/failures/cal_phase_breakpoints.md).

Mismatch draws
~~~~~~~~~~~~~~

ngspice draws the mismatch of the kit devices instance by instance in deck order. In the bench of
commit 7b61c9d clkgen comes before the adder and the quantizer, so taking it out gave every seed a
different sample: the thresholds at tt seed 1 moved by up to 3.2 mV and every untrimmed offset
changed (doc/failures/cal_mismatch_order.md). The reference for the comparison below is therefore
the bench of commit 7b61c9d with clkgen moved after the quantizer, which draws the same sample for
the adder and the quantizer as the version with sources. Its thresholds agree with that version's
within 2 uV at every seed compared.

Old and new bench
~~~~~~~~~~~~~~~~~

Each run is ``signoff sim signoff/gemsig.toml cal --corner CORNER --samples 2 -j 1`` at seed 1 or 2,
the reference from a copy of the tree with clkgen moved. The CPU time is ngspice's analysis time over
the 74 cycles from the first clock edge, taken while six to ten other simulations shared the 8
cores, so the same deck varies by about 10% between runs. The offsets are those of offsets.txt,
whose probe places a trip point within 3 mV, so single offsets move in steps of 6 mV.

.. list-table:: Cal runs with clkgen and with bench sources, 74 cycles each
   :header-rows: 1

   * - Run
     - Accepted points a cycle
     - CPU a cycle
     - Codes equal to the reference
     - Largest change of a probed offset
     - Worst probed offset
   * - tt seed 1, commit 7b61c9d
     - 134
     - 10.4 s
     - (other sample)
     -
     - 12.3 mV, one out of reach
   * - tt seed 1, reference
     - 133
     - 10.4 s
     -
     -
     - 18.0 mV
   * - tt seed 1, sources
     - 105
     - 6.5 s
     - no, 11 of 15 differ
     - 30.0 mV (comparator 7)
     - 18.4 mV
   * - tt seed 2, commit 7b61c9d
     - 133
     - 9.6 s
     - (other sample)
     -
     - 12.1 mV
   * - tt seed 2, reference
     - 132
     - 10.9 s
     -
     -
     - 12.4 mV
   * - tt seed 2, sources
     - 105
     - 6.6 s
     - no, 15 of 15 differ
     - 18.0 mV (comparator 2)
     - 12.2 mV
   * - ss seed 1, commit 7b61c9d
     - 148
     - 12.1 s
     - (other sample)
     -
     - 15.9 mV, two out of reach
   * - ss seed 1, reference
     - 149
     - 11.6 s
     -
     -
     - 14.6 mV, one out of reach
   * - ss seed 1, sources
     - 113
     - 6.4 s
     - no, 14 of 15 differ
     - 23.8 mV (comparator 1)
     - 18.4 mV, two out of reach

The sources cut the CPU a cycle by about 38% at tt and 45% at ss, and would have brought a cal run to
about 8 CPU minutes and 30 runs to about 240, against about 400 with clkgen. They changed the codes,
and the difference was traced to the comparators' decisions. In the first cycles after power-up, where the
inputs and trims are static, many comparators alternated between 0 and 1 from cycle to cycle with the
smooth sources, where the pwl sources at the same draws gave runs of equal decisions (comparator 8
decided 1000000001 with pwl sources and 1000001110 with smooth ones). Without breakpoints ngspice
crossed some phase edges in one or two steps of 0.4 to 0.6 ns, and the comparators' outcome depends
on how finely those edges are stepped (doc/failures/cal_phase_sources_decisions.md). The timing of
the phases agreed with clkgen's, so the difference lies in how the edges are integrated, but it
changes the measured offsets. With clkgen some comparators alternate too at some draws (comparator 6
at tt seed 1), so the cal bench's codes depended on the step control with clkgen as well. A short
trial added breakpoints at the edges of lat and p2 only to the smooth sources and gave steady
decisions, many of the opposite sign to clkgen's, at 133 accepted points a cycle. The next section
resolves this.

Other levers
~~~~~~~~~~~~

.. list-table:: Bench-level levers of the cal run
   :header-rows: 1

   * - Lever
     - Measured
     - Kept
   * - end the run one cycle after the probe (2 tail cycles to 1)
     - one cycle of 74 (1.4%). The probe's last decision is read 0.4 of a period after the last
       firing, inside the first tail cycle, and nothing before the stop changes.
     - yes
   * - step limit 25 ns instead of 10 ns
     - first 10 cycles at tt without mismatch, with the sources: 103.8 against 105.8 accepted points
       a cycle and 6,780 against 6,770 Newton iterations
     - no, no saving
   * - one settling cycle instead of two, before reset release and after the search
     - not run. It would save 2 cycles (2.7%), but it brings the search's first decisions 100 ns
       closer to the supply ramp, while vtail needs about 0.4 us after the ramp
       (doc/failures/tail_bias_start.md).
     - no
   * - shorter supply ramp and earlier first clock edge
     - not run, for the same reason; at most one cycle
     - no
   * - fewer saved vectors
     - not measured
     - no change

With clkgen and one tail cycle a cal run is 73 cycles at about 10 to 12 CPU seconds each on this
machine under load, 12 to 15 CPU minutes, three to four times the budget of 4 minutes. No whole
run was made with one tail cycle; the unit tests run the measurement on a synthetic record of that
length.

Decision breakpoints
--------------------

ngspice's truncation-error control crossed the StrongARM decisions of the array in four or five
points of about 150 ps, and the comparator that won followed the step
(doc/failures/array_decision_time_step.md). The first 27 cycles of the cal deck at tt, seed 1,
with clkgen and the taps on VCM under CAL, were rerun with tighter control. Each run was ngspice
alone on a deck cut at 2.75 us, with the other simulations of the day beside it, and the codes are
those at the end of the search.

.. list-table:: First 27 cycles of the cal deck at tt, seed 1
   :header-rows: 1

   * - Step control
     - Accepted points a cycle (search)
     - CPU
     - Codes
   * - bench (xtrtol 7, reltol 1e-3)
     - 133
     - 279 s
     - reference of the bench as it was
   * - trtol 1
     - 400
     - 645 s
     - 7 of 15 differ from the bench
   * - reltol 1e-4
     - 461
     - 771 s
     - equal to trtol 1
   * - breakpoints every 0.1 ns, 0.9 to 2.7 ns after the clock edge
     - 206
     - 328 s
     - equal to trtol 1
   * - breakpoints every 0.1 ns, 1.0 to 3.0 ns
     - not counted
     - 321 s
     - equal to trtol 1
   * - breakpoints every 0.2 ns, 1.0 to 3.0 ns
     - not counted
     - 292 s
     - equal to trtol 1

The benches take the last form, from 1.0 to 3.2 ns after each falling clock edge, which covers
clkgen's latch edge at every corner (1.4 to 2.2 ns) and the decision after it
(conversion.decision_breakpoints). In the cal bench with phases from bench sources the same window
gave the same decisions as trtol 1 in every search cycle of the first 27 cycles, at 171 s against
287 s. A whole run with the sources and the breakpoints took 6.9 CPU seconds a cycle at tt, 73
cycles in 506 to 510 s, against about 800 s for the bench of the previous section with clkgen.

In the modulator the same window cost more, because its quiet parts are long: the 20-cycle profile
at ss took 15.9 s a cycle with breakpoints every 0.2 ns (196 accepted points a cycle) and 21.4 s
with every 0.1 ns (278 points), against 13.8 s without. The modulator's rows are means over 128
cycles of a loop that shapes a wrong decision like any other quantizer error, and they do not read
the trim codes, so the modulator bench runs without the breakpoints and its decisions near balance
are not resolved. The comparator offsets come from the cal bench only.

The trim bank with one inverter a bit (150 MOS fewer in the quantizer) took the 20-cycle profile at
ss from 14.21 s to 13.79 s a cycle (938 and 946 Newton iterations a cycle), within the spread of the
machine.

CI record of this revision
--------------------------

``bash .ci/run`` on a fresh clone of commit e17ccc3 with an empty HOME and the shared folder beside
it took 5,427 s (90.5 minutes) on this machine's 8 cores and ended SIGNOFF OPEN for gemsig and
SIGNOFF PASS for integ1. The first cut's CI run of commit 7b61c9d, with clkgen in the cal bench and
two inverters a trim bit, took 6,395 s in CI.

.. list-table:: Parts of the fresh-clone run of commit e17ccc3
   :header-rows: 1

   * - Part
     - Runs
     - Each
     - Wall time in the run
   * - build, unit tests and logic tests
     -
     -
     - about 2 minutes
   * - cal, 10 seeds at 3 corners, 9 at a time
     - 30
     - 10.5 CPU minutes of ngspice analysis on average
     - about 34 minutes
   * - trim, 9 points
     - 9
     - about 3 minutes
     - inside the cal part
   * - modulator, 3 inputs at 3 corners, all at once
     - 9
     - about 45 minutes
     - about 52 minutes
   * - ota, settle and the planted fault, then integ1's configuration beside
     - 36
     - about 1 minute
     - about 3 minutes after the modulator

The run used about 700 CPU minutes. The modulator runs set its length: nine runs of about 45 CPU
minutes on eight cores. Against the budget of 45 minutes on 8 cores, a modulator run must come to
about 20 CPU minutes and a cal run to about 4, as the plan's budgets say. The cal runs cost 10.5
CPU minutes each with nine simulations on eight cores, against 8.5 when fewer ran beside them.

Levers measured on commit 30a5034
---------------------------------

Three more levers were measured on short runs of both benches, each deck cut from the bench's own
deck and run by hand beside one to six other simulations. Runs compared in one row ran at the same
time, so they saw the same load. The cal deck is the 12-cycle profile at tt without mismatch
(``signoff sim signoff/gemsig.toml cal --corner tt --at cycles=12 --samples 0``), the modulator deck
the 20-cycle profile at ss (``make profile CORNER=ss VIN=0.25``).

.. list-table:: Levers on the profile decks, CPU of ngspice's analysis
   :header-rows: 1

   * - Lever
     - cal, 12 cycles at tt
     - modulator, 20 cycles at ss
     - Kept
   * - none (reference)
     - 67.3 s, 8,003 iterations, 2,148 points
     - 266.5 s, 19,848 iterations, 3,952 points
     -
   * - ``bypass=1``
     - 53.9 s (-20%), 8,255 iterations
     - 228.8 s against 239.8 s (-5%), not run together
     - no, it moves the probed offsets (below)
   * - trim bit complements from ideal sources instead of the 150 inverters in the comparators
     - 58.7 s (-9% to -13%), 8,002 iterations
     - 256.7 s (-4%), 20,369 iterations
     - no, too little for 75 more trim lines
   * - the same and the DAC units gated by two NOR2 on p2db (12 MOS of logic a unit instead of 20)
     - not in this bench
     - 250.7 s (-6%), 20,248 iterations
     - no, too little for a redraw of integ1
   * - no decision breakpoints
     - 59.2 s (-12%), 7,274 iterations, 1,596 points
     - not in this bench
     - no, the decisions need them

The complement and NOR2 rows were measured on netlists edited for the purpose, without a check of
their function, and stand only for the cost of those devices. In the modulator, removing 150 and 278 MOS of logic
that only switches (8% and 15% of its devices) cut the load time an iteration by 6% and 8%, while the
iterations rose by 2 to 3%, so the runs were 4% and 6% shorter.

With ``bypass=1`` ngspice skips the evaluation of a device whose terminal voltages moved by less
than its tolerances since the last iteration. Whole cal runs at tt, seeds 1 and 2, kept every trim
code and every probed bin, but the probed offsets moved by up to 0.35 mV. A rerun of seed 2 with
``reltol=1e-4`` and no bypass (952 s) gave the same codes as the bench and the same probed offsets
within 0.01 mV, so the bench's own tolerances are sound and the bypass error is real.

.. list-table:: Probed offsets after trim at tt, seed 2, in mV
   :header-rows: 1

   * - Run
     - Comparator 0
     - Comparator 4
     - Comparator 8
     - Comparator 14
   * - bench (CI run of commit bbd44c0)
     - 6.094
     - 0.019
     - -0.100
     - -0.181
   * - ``reltol=1e-4``
     - 6.101
     - 0.024
     - -0.101
     - -0.184
   * - ``bypass=1``
     - 6.434
     - 0.272
     - -0.362
     - -0.493

Floor of the present circuit
----------------------------

Both benches are CPU-bound in the evaluation of the kit's BSIM4 devices: 76% of the cal profile's
analysis and 77% of the modulator's is matrix load, at about 5.5 us a device and iteration. A
modulator run is 173 cycles of about 1,880 MOS at about 990 Newton iterations a cycle, and a cal run
73 cycles of about 1,120 MOS at about 670 (the first 12 cycles). The cycles are set by the rows
(power-up, the calibration, 16 cycles of settling and 128 of averaging; the search and three probe
decisions for each of fifteen comparators), so the budget of 20 and 4 CPU minutes asks for half the
devices or half the iterations a cycle. Of the quantizer's 1,072 MOS, 450 are the trim banks (300
switches on static gates whose rails move every phase, 150 inverters), and most of the rest are the
preamplifiers, StrongARMs and output latches that the plan sets. The device levers above would
remove about a tenth of the cal run and 6% of the modulator run, and bypass, which is not accurate
enough, a fifth and a twentieth. The first cut itself took 14.4 CPU seconds a cycle here, against
the 6.6 of the CI record on which the plan set its budget, so a CI run within 45 minutes is out of
reach for the planned quantizer in ngspice at one thread a run (doc/attempts/cpu_budget.rst).

CI record of commit e2baee2
---------------------------

``bash .ci/run`` on a fresh clone of commit e2baee2 with an empty HOME took 5,072 s (84.5 minutes) on
this machine's 8 cores, with nothing else running, and ended SIGNOFF OPEN for gemsig and SIGNOFF
PASS for integ1.

.. list-table:: Parts of the fresh-clone run of commit e2baee2
   :header-rows: 1

   * - Part
     - Runs
     - Each
     - Wall time in the run
   * - build, unit tests and logic tests
     -
     -
     - under 1 minute
   * - cal, 10 seeds at 3 corners, and trim, 9 points
     - 30 and 9
     - cal 457 to 520 CPU seconds (mean 487)
     - 22:30 to 23:09, about 39 minutes
   * - modulator, 3 inputs at 3 corners, all at once from 23:02
     - 9
     - 39 to 46 minutes of wall time each
     - 23:02 to 23:53, about 51 minutes
   * - ota, settle and the planted fault, then integ1's configuration
     - 36
     -
     - about 2 minutes

The 30 cal runs took 243 CPU minutes together by the bench's own count, 8.1 each, and 9.4 minutes
each of ngspice's analysis time, against 10.5 minutes of analysis time in the run of commit e17ccc3.
The whole run is 6% shorter than that one. The differential CAL short added no devices, and the probe has
the same three decisions a comparator.

Model block runs
----------------

The cal and modulator benches run the model's block runs (benches/blocks.py) and the model after
their transient, and the model bench runs the adder, ladder and DAC parts and the model alone. The
CPU seconds below were counted by blocks.py for each part's ngspice run, through
``signoff sim`` of a private configuration whose command bench calls ``blocks.measure`` with every
part (commit 86596ed's blocks.py), while up to four other simulations ran.

.. list-table:: CPU seconds of the block runs without mismatch
   :header-rows: 1

   * - Part
     - tt
     - ss
   * - integ1 loop (operating point, offset sweep, two AC runs, .noise)
     - 5.5
     - 5.9
   * - integ2 loop
     - 0.8
     - 0.8
   * - adder weights and ladder taps (operating point, three AC runs)
     - 9.2
     - 9.6
   * - sixteen DAC units (one AC run)
     - 1.7
     - 2.7
   * - all four
     - 17.2
     - 18.9

Before the integrator decks set their phase levels with bench sources, clkgen's latches sent each
of their operating points through gmin stepping, and the integ1 deck alone took about 30 s
(doc/failures/block_run_gmin_stepping.md). A 65,536-point model run at -6 dBFS with kT/C takes 5 to 8
CPU s in vvp, and the modulator bench's 145-cycle model run well under 1 s.

CI record of commit 86596ed
---------------------------

``bash .ci/run`` on a fresh clone of commit 86596ed (the model in the cal and modulator benches, the
model bench, the flow and all four planted faults), with an empty HOME and shared/ beside it, took
5,469 s (91.2 minutes) on this machine's 8 cores with little else running, within the 100-minute
budget. The times below are the modification times of each bench's logs, counted from the start of
``.ci/run``.

.. list-table:: Parts of the fresh-clone run of commit 86596ed
   :header-rows: 1

   * - Part
     - Runs
     - Ended after
   * - build, unit tests and logic tests
     -
     - about 1 minute
   * - cal, 10 seeds at 3 corners
     - 30
     - 43 minutes
   * - trim, 9 points
     - 9
     - 38 minutes
   * - modulator, 3 inputs at 3 corners
     - 9
     - 76 to 86 minutes
   * - ota, settle, logic, model (10 draws at tt) and flow
     - 9, 9, 1, 10 and 1
     - 87 minutes (the flow: 296 s of wall time, 410 CPU s)
   * - the three planted faults of gemsig, then integ1's configuration
     - 3
     - 91 minutes

The model's block runs took 13 to 25 CPU s in each modulator run and 17 to 30 CPU s in each cal run,
and the model itself 5 to 8 CPU s in a cal run, inside the minute that the budget allows each run.

CI record of commit 89066ba
---------------------------

``bash .ci/run`` on a fresh clone of commit 89066ba (the adder's weight runs at 100 kHz, otherwise
the benches of commit 86596ed) took 5,759 s (96.0 minutes) on the same machine, within the
100-minute budget, and ended SIGNOFF OPEN for gemsig and SIGNOFF PASS for integ1. The gemsig spec
check took 5,527 s and its three planted faults 190 s. A ``make model`` run of 3 CPU minutes shared
the machine near its start. The run is 5% longer than that of commit 86596ed, and that difference
was not traced further. The CPU time was counted for the cal runs only: 15,564 CPU s (259 minutes)
of ngspice in the 29 cal runs that finished, by the bench's own count, and 686 CPU s (11 minutes) of
model block runs in them. The modulator runs print their CPU time only in a profile run, so their
share of this run was not counted; the nine ran together for about 50 minutes at 87 to 89% of a
core each.

CI record of commit e91069a
---------------------------

``bash .ci/run`` on a fresh clone of commit e91069a (the benches of commit 89066ba, with the
modulator bench's extracted option and the make targets' input checks) took 5,606 s (93.4 minutes)
on the same machine, within the 100-minute budget, and ended SIGNOFF OPEN for gemsig and SIGNOFF
PASS for integ1. Every figure of values.csv equals that of the run of commit 89066ba. The gemsig spec
check took 5,361 s and its three planted faults 145 s. A niced ``make sch INTEG1=extracted`` run
shared the machine and took about 5 CPU minutes during it, most of them after the spec check.

The modulator bench now prints the CPU time of its transient. The nine modulator runs took 21,123
CPU s (352 minutes), 2,193 to 2,479 s each, the slowest at ss. The 30 cal runs took 16,145 CPU s
(269 minutes) of ngspice, and the model block runs of the 38 runs that reached them 848 CPU s
(14 minutes).
