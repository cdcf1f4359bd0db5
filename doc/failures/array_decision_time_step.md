# Decisions of the array stepped over by the simulator

## Symptom

With the threshold common mode fixed, comparator 7 of seed 1 at tt still decided 0 in three of four
cycles with its preamplifier 53.6 mV and 74.3 mV positive at the latch edge, and 1 with 31.6 mV in
conversion. Its decisions during the search were not monotonic in the input, so the search ended
6 steps off.

## Cause

The time step across the decision was about 150 ps, so the StrongARM's integration and
regeneration (about 0.6 ns in all) took four or five time points, and the side that won depended on
the step. With fifteen comparators deciding at once the truncation-error control is not held by
any one of them. The trim bench had shown the same effect at a looser tolerance
(trim_latch_truncation.md).

## Fix

The first 27 cycles of the same deck were rerun three ways: with trtol at its XSPICE default of 1,
at reltol 1e-4, and at the bench's tolerances with pulse sources whose corners fall every 0.1 ns
from 1.0 to 3.8 ns after each falling clock edge (benches/conversion.py, decision_breakpoints).
All three gave the same fifteen codes, which differed from the original run in seven comparators.
The first two took 2.2 and 2.6 times the CPU of the original run a cycle; the breakpoints took
about 6% more. The cal and modulator benches now carry the breakpoints.
