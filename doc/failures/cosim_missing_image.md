# Missing cosimulation image runs without the logic

## Symptom

A development deck whose link to the compiled Icarus image was missing ran to the end and exited
with status 0. CAL and every trim line stayed at 0 V, so the comparators were never calibrated.

## Cause

When d_cosim cannot open the image it prints `Unable to open input file` and a warning about
mismatched co-simulator input and output counts, then simulates with its outputs held at zero.
The exit status of ngspice does not show it.

## Fix

benches/cal.py fails the run when the ngspice output contains either message, and it checks
that CAL fell after reset release before it reads any offset.
