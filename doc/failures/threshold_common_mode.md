# Threshold nodes below the common mode during calibration

## Symptom

In the cal bench at tt, seed 1, most comparators ended the search 6 steps (about 12 mV) away from
their balance, with either sign. Saving gp and gn of every comparator showed their common mode at
0.22 V when the search began, 0.63 V at the second bit and 0.86 V at the last, against 0.90 V on
the signal pair.

## Cause

Under CAL the string ends go to VCM and the taps reach VCM only through the string. The thirty
threshold nodes hold about 45 pF in all, so from power-up the string charged them with a time
constant near 1 us, while the search starts about 0.3 us after the supply ramp. The threshold pair
of every preamplifier then ran at a lower current and gain than in conversion, and the search
chose its codes against that.

## Fix

Each tap is held on VCM by an nfet_01v8_lvt of W = 4 um while CAL is high (15 devices in the
ladder). The common mode of the threshold nodes is within 2 mV of VCM from the first search cycle
on. The codes of seed 1 still came out up to 6 steps off at this point, for the reason in
array_decision_time_step.md.
