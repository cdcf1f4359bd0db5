# Adder output not settled when the search starts at ss

## Symptom

In the cal bench at ss, every seed kept 4 to 9 comparators between 3 and 10 mV after trim, with
either sign and at inner and outer thresholds alike, while tt and ff held almost every comparator
within 3 mV at the same seeds.

## Cause

With comparator 12 of seed 1 saved, its decisions matched its preamplifier output in the search and
in the probe alike. The input was wrong instead: under CAL the adder output still carried 4.3, 7.9
and 5.1 mV at the three votes of the most significant bit (0.8 to 1.0 us) and fell under 0.1 mV
only at 1.5 us. At tt and ff it was under 0.25 mV from 0.8 us on. The differential grows again when
the preamplifiers' bias starts, about 0.7 us after power-up, and the adder's CAL short (an
nfet_01v8_lvt of 1 um and a pfet_01v8 of 2 um on each output, passing VCM at 1.71 V, -40 C) takes
a few hundred nanoseconds to remove it. A comparator near balance takes its most significant bit
from that input, and the later bits cannot undo it.

## Fix

Not made yet. A stronger CAL short on the adder outputs, or a later start of the search, is the next
step on the offset row (doc/attempts/offset.rst).
