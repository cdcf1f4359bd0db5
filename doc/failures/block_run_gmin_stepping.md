# Block runs stepped through gmin at every operating point

## Symptom

In the first cal runs with the model at ss, the model's block runs took 47 to 56 CPU s, and the
integ1 deck alone about 30 s. Its log showed dynamic gmin stepping at each of its six operating
points (the operating point, the two points of the offset sweep, two AC runs and the noise run).

## Cause

The deck made its p2 phase levels with clkgen driven by a static clock. clkgen's non-overlap latches
give Newton's first iterations no good direction from an all-zero start, so every operating point
fell back to gmin stepping at about 4 s each. A nodeset on the adder's top plates, or an rshunt of
1e12 ohm, did not remove it.

## Fix

The deck sets the p2 phase levels with bench sources (p2, p2d and pab high, p1, p1d and pa low, and
CAL low), which is what clkgen holds in p2 with CLK low. The operating points then converge directly
and the integ1 deck takes about 5 s. At tt and ss without mismatch the measured gain, time constant,
slew rate, swing and noise agree with the clkgen deck to the four digits recorded, and all four block runs
take 17 to 19 CPU s.
