# Phase sources with breakpoints doubled the cal bench's time points

## Symptom

With clkgen replaced by pwl sources of the same edge times, the first 10 cycles of the cal bench at
tt took 237 accepted time points a cycle, against 133 with clkgen, and 111 CPU seconds against 128.

## Cause

An independent pwl or pulse source puts a breakpoint at both ends of every edge, 32 a cycle for the
eight driven phases. At each breakpoint ngspice cuts the step to a tenth of the distance to the next
one and lowers the integration order, so every edge cost several points on its own, on top of the
points that the switches and comparators need.

## Fix

Behavioural sources whose edges are tanh steps with clkgen's delays and 10-90% times set no
breakpoint, and the same 10 cycles took 104 accepted points a cycle and 90 CPU seconds. They are the
bench's phases, with breakpoints only across the comparators' decision window
(doc/failures/cal_phase_sources_decisions.md).
