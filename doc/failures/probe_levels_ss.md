# Probe levels off their targets at ss

## Symptom

In the fresh-clone CI run of commit e2baee2 the offset probe read ss seed 1's comparator 0 between
-4.88 and +8.61 mV (one decision at -4.88 mV gave 0, two at +8.77 and +8.61 mV gave 1), where its
levels were meant to lie 4 mV apart around the threshold. At ss seed 3 it found comparator 0 out of
reach, all three decisions 1 between -6.7 and -2.9 mV, where the levels were meant to reach -12 mV.

## Cause

The bench offers each level at the modulator input, scaled by the adder gain that it measures once
with a step of u after the search. The level that reaches the adder output was read 1 ns before each
firing, with the bench's own functions, from cal.txt of every run. At tt and ff the first level of
every comparator (the threshold itself) landed within 0.16 and 0.13 mV of its target at all ten
seeds. At ss it landed 2.9 to 6.5 mV low at comparator 0 and 2.1 to 8.2 mV high at comparator 14,
so at ss the adder passes the outer levels with a gain about 3 to 5% above the one measured by the
step, and the error differs from seed to seed. A straight-line fit of the first level's error against the
threshold over the fifteen comparators gives 3.1 to 3.8% of the threshold at ss seeds 1, 2, 3 and 10,
with 1.3 to 1.6 mV rms left around the line, and 0.00 to 0.10% with 0.04 mV left at tt seeds 1, 2, 3
and 10. The step itself had settled when the bench held it (73.1 mV held against 73.0 mV at the
firing at ss seed 1), so the adder's gain at ss differs between the step's 73 mV and the outer
thresholds' 150 mV, for a reason not yet found. A trip point is still bracketed by the levels that
were actually offered, so the probe's figure at ss is not biased by this, but its brackets there
are up to 13 mV wide, and the 4 mV limit is no longer a bin edge.

## Fix

A servo in the cal bench now places each level at the adder output. In p1, from 6 ns after the
rising clock edge to 1.5 ns before its fall, a bench current into a 1 pF capacitor integrates the
difference between the level's target and the adder output (time constant 1 ns), and that
correction is added to the input that the bench offers. It is held from the end of the window to
the decision. Each decision is still judged against the adder output that the comparator saw 1 ns
before its latch edge, and the bench prints the largest difference between that output and its
target as probe_level_error_mv.

The probe's levels moved from steps of 4 mV to steps of 2 mV (the threshold, then 4 mV and then 2 or
6 mV off it), so its bins are 2 mV wide and both offset limits, 4 and 2 mV, are bin edges.

At ss seeds 1 and 2 (`signoff sim signoff/gemsig.toml cal --corner ss --samples 2`, commit 86596ed's
bench) the levels landed within 0.64 and 0.62 mV of their targets, against up to 8.2 mV before. What
is left comes from a slow part of the adder output's response to u, which moves the output by
a few tenths of a millivolt from the end of the servo's window to the decision, and from the
servo's own lag. A bin edge can therefore sit up to about 0.6 mV from its nominal place at ss, and
the README gives the largest such error of every run.
