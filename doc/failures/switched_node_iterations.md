# Twelve Newton iterations a time point in the cal run

## Symptom

With the rebuilt comparators, the cal run was stopped by signoff's 40-minute limit before its end.
The first 0.45 us of the same deck took 5,260 Newton iterations for 413 accepted time points, about
12.7 a point, against about 4.5 for the first cut.

## Cause

Each comparator now holds two threshold nodes and ten bank plates that are joined to the rest of
the circuit only through switches that are off for half of each cycle, and the adder's output
floats in the same way. Such nodes have no conductance to ground while their switches are off,
which leaves Newton's method badly conditioned on them.

## Fix

The cal and modulator decks set `rshunt=1e12`, a picosiemens from every node to ground. It moves a
1.5 pF threshold node held at 0.9 V by about 0.06 uV in a 100 ns cycle, far below any figure that a
bench reads, and it took the same 0.45 us to 2,497 iterations (23 s instead of 55 s) and a 2.05 us
run to 16,175 iterations and 187 s.
