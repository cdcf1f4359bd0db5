# Trim step of 2.15 mV from the truncation tolerance

## Symptom

At ff, 1.89 V, 85 C with high R and C the trim bench gave one step of 2.15 mV, at a different code
in each run (0 to 1, 2 to 3 or 15 to 16), while the threshold nodes stepped by 1.975 mV at every
code. Read against gp - gn, the comparator's trip point sat 0.09 mV low for a run of codes and then
0.09 mV high for the rest of the run. The preamplifier output at the latch edge followed the input
with its gain of 5.8, and the latch decided against it up to 0.5 mV.

## Cause

The deck ran at trtol 25, which the first trim bench had taken to save time. The local truncation
error allowed at the latch's regeneration was then large enough to decide a difference of 0.5 mV
at its input, and the error stayed on one side for many cycles, presumably because the time
steps carry over from one cycle to the next. The same deck at reltol 1e-5 or at trtol 7 kept the trip point within 0.01 mV
of the threshold nodes at every code.

## Fix

The deck runs at trtol 7, the value that the cal and modulator benches already use. A run takes
about 27% more time points, about 30 CPU seconds more at each corner.
