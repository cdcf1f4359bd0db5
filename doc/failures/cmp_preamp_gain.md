# Comparator deciding during its own reset transient

## Symptom

After the trim bank moved behind its series capacitors, the trim bench at tt 27 C showed some codes
that behaved exactly like the code before them (codes 4, 14, 17, 20 and 31 in one run), so adjacent
steps alternated between 0.1 mV and 4.9 mV. The pattern repeated from run to run and did not go
away at reltol 1e-4.

## Cause

With the bank behind 8 fF, each integration node carried only about 12 fF. The input pair pulled
it from VDD to 0.6 V within 0.6 ns of lat, so the integration phase gave almost no gain before the
latch took over, and the decision rested on the latch and on the edges of the tail and the kickback.

## Fix

Each integration node (intp, intn) carries 40 fF of cap_mim_m3_1 to vss, which stretches the
integration to about 1 ns. With 30 fF series capacitors the steps at ss -40 C then came out between
1.4 mV and 1.6 mV with no outlier, and the series capacitors grew to 58 fF to restore the reach.
