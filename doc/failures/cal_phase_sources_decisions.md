# Comparator decisions turned erratic with smooth phase sources

## Symptom

With behavioural phase sources in place of clkgen, the cal bench's trim codes changed at every seed
compared (tt seeds 1 and 2, ss seed 1) although the mismatch sample was the same (thresholds equal
within 1 uV). In the first cycles after power-up, where the inputs and trims are static, many
comparators alternated between 0 and 1 from cycle to cycle, where clkgen at the same seed gave runs
of equal decisions.

## Cause

ngspice steps across a phase edge only as finely as its truncation error asks. clkgen's inverter
chains, and equally pwl sources with their breakpoints, force short steps at every edge; the smooth
sources set none, and ngspice crossed some edges (the fall of lat among them) in one or two steps of
0.4 to 0.6 ns. With the same draws, the first 10 cycles at tt gave runs of equal decisions with pwl
sources (for example 1000000001) and alternating ones with the smooth sources (1000001100). The
phase timing itself agreed with clkgen's within 60 ps.

## Fix

The alternation came from the comparators, not from the phases: the array's decisions were stepped
over at every phase drive, clkgen included (doc/failures/array_decision_time_step.md). With
breakpoints every 0.2 ns across the decision window the bench with sources and the same deck at
trtol 1 gave the same decisions in every search cycle of the first 27 cycles at tt, seed 1, and the
sources were kept. A run then costs about 6.2 CPU seconds a cycle against about 10.1 with clkgen.
