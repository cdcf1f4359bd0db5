# Offset probe with its bin edge inside the limit

## Symptom

In the CI run of commit e17ccc3, comparator 0 of seed 2 at tt was reported at 6.09 mV and failed the
offset row, while the other fourteen comparators of that seed read about 0 mV.

## Cause

The probe bisected each trip point over levels at odd half steps of 6 mV, so its bins had edges at
±3, ±9 and ±15 mV and the figure was the middle of a bin. A comparator between 3 and 9 mV read
about 6 mV, so the row failed for any offset over 3 mV and the 4 mV limit lay inside a bin. A rerun of
seed 2 at reltol 1e-4 put the same comparator in the same bin (6.10 mV).

## Fix

The probe takes levels at whole steps of 4 mV, the first at the threshold itself, so its bins have
edges at 0, ±4, ±8 and ±12 mV and the limit is one of them. The three decisions are kept, so the
reach is 12 mV instead of 21. tests/test_cal.py checks that offsets of 3.9 and 4.1 mV of either sign
land on their own sides of the limit. Rerun at tt, seeds 1 and 2, the worst comparator of both seeds
reads 2.1 and 2.2 mV, which places every comparator within 4 mV. The stretch limit of 2 mV lies
inside a bin, so offset_stretch cannot be judged by this probe.
In the CI run of commit e2baee2 the levels landed within 0.16 mV of their targets at tt and ff but
up to 8 mV away at ss (doc/failures/probe_levels_ss.md), so there the limit is not a bin edge.
