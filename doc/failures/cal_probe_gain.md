# Cal probe centred 15% off the thresholds

## Symptom

The first runs of the rewritten cal bench at tt left five of the fifteen comparators out of the
probe's reach. The levels that the probe offered around comparator 0 lay between -136.6 and
-124.5 mV at the adder output, while its threshold was -154.4 mV.

## Cause

The probe turns its target at the adder output into an input u through the adder's gain. That gain
was measured by one step of u in the cycle after power-up, while the preamplifiers' bias was still
starting (it needs about 0.4 us after the supply ramp). Their input capacitance was then lower, so
the step gave g = 0.203 against the 0.173 of normal operation.

## Fix

The gain step moved to the cycle after the search ends, when the bias has long settled, and the
probe's levels now land on the thresholds. Every offset is still read at the adder output itself,
so the gain only centres the probe.
