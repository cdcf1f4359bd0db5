Attempts on the CI time
=======================

CI must pass on a fresh clone within 45 minutes on 8 cores, which asks for a modulator run of at
most 20 CPU minutes and a cal run of at most 4. A row is never dropped, sampled less or moved out
of CI to save time. The measurements behind each attempt are in doc/cpu_time.rst.

Attempt 1
---------

Design: the modulator bench holds its time step under 10 ns and stops once its 128-cycle window is
complete. Tighter and looser tolerances (xtrtol 10 and 14, gear, itl4, vntol and abstol, bypass)
and a clkgen of 80 MOS were measured and not kept, because they changed the codes at tt or saved
nothing beyond the spread of the machine.

Run: the 20-cycle profile at ss and whole runs at tt, +0.25 FS.

Result: a whole modulator run took 22% less CPU (about 34 instead of 43 minutes on this machine
under load), and the profile at ss 7% fewer iterations a cycle.

Attempt 2
---------

Design: the cal bench was rewritten for the rebuilt quantizer. It measures the adder's gain in the
run and probes only after the trim, with three decisions a comparator, so a run is 74 cycles
instead of 123. A picosiemens from every node to ground (rshunt) halved the Newton iterations of
the first 0.45 us, which the floating threshold nodes and bank plates had taken to 12.7 a point.

Run: the CI run of commit 7b61c9d.

Result: 6,395 s in CI with clkgen still in the cal bench, a cal run of 10 to 12 CPU seconds a
cycle, and the rebuilt comparator, the drawn integ1 and the new benches added to the run.

Attempt 3
---------

Design: the cal bench takes its phases from bench sources with clkgen's measured edges at each
corner (92 MOS fewer, 38% less CPU a cycle at tt and 45% at ss), holds its time step across the
decisions (5% more, needed for correct decisions), and ends one cycle after the probe. The trim
bank drives its switches from one inverter a bit, 150 MOS fewer in the quantizer.

Run: a fresh-clone ``bash .ci/run`` of commit e17ccc3 on this machine, and the CI run of commit
30a5034.

Result: 5,427 s (90.5 minutes) on this machine and 4,939 s in CI, about 700 CPU minutes. A cal run
took 6.9 CPU seconds a cycle alone and 10.5 CPU minutes in CI's load, a modulator run about 45 CPU
minutes.

Attempt 4
---------

Design: three more levers, measured on the profile decks of both benches: device bypass, the trim
bits' complements from the controller instead of 150 inverters in the comparators, and the DAC
units gated by NOR2 on p2db (128 MOS fewer).

Run: the cal profile of 12 cycles at tt and the modulator profile of 20 cycles at ss, decks edited
by hand, and whole cal runs at tt, seeds 1 and 2, with bypass, against a rerun of seed 2 at
``reltol=1e-4``.

Result: bypass saved 20% of the cal run and 5% of the modulator run but moved the probed offsets
by up to 0.35 mV, where the tight rerun agreed with the bench within 0.01 mV, so it is not used. The
complements saved 9 to 13% of the cal run and 4% of the modulator run, and with the NOR2 gating 6%,
too little for 75 more trim lines and a redraw of integ1, so neither was built. The fresh-clone run
of commit e2baee2, which carries the other changes of this revision, took 5,072 s (84.5 minutes).

Analysis
--------

The cycles of both runs are set by their rows, and about 77% of their CPU is the evaluation of the
kit's devices at every Newton iteration. Halving a run therefore needs half the devices or half the
iterations a cycle. No bench option tried keeps the decisions and saves more than a few percent.
The devices that could go without a change to the planned circuit are the logic that only switches
and half of the trim bank's switches (a bank on one threshold node with twice the rail swing), about
300 of the modulator's 1,880 MOS, and the measurements above give about 4 to 6% for the first 278
of them. The rest are the fifteen preamplifiers, StrongARMs and output latches, the DAC switches,
the integrators and clkgen that the plan sets.

The plan's budget of 20 CPU minutes a modulator run was set from the first cut's CI record, 6.6
CPU seconds a cycle. The same first cut took 14.4 CPU seconds a cycle on this machine, so the
budget asks for less than half of what the first cut itself cost here. The CI time is therefore out
of reach for the planned quantizer in ngspice at one thread a run, and the row stays on
signoff/pending with the time of the last fresh-clone run.

Revised budget
--------------

The plan's budget for the whole of CI became 100 minutes on 8 cores once the model, the flow and all
four planted faults were added, with at most 1 CPU minute for the model in each cal or modulator
run. The fresh-clone run of commit 86596ed met it in 91.2 minutes (doc/cpu_time.rst). The 45-minute
budget above stays out of reach for the reasons given.
