# Comparators biased late after power-up

## Symptom

On the trim bench the first bisection window found the outer trip point 28 mV from the threshold,
and the later windows could not recover it.

## Cause

The tail bias of the fifteen preamplifiers (vtail) carries about 15 pF of gate capacitance, and
its diode took 10 uA, so vtail needed about 1 us to slew to its level.

## Fix

The diode branch that makes vtail runs at 30 uA (three tail devices in parallel), which brings
vtail up within about 0.4 us, and the bench starts measuring at 600 ns.
