# Trim steps short at the bit carries at ss

## Symptom

With every bank switch drawn at 0.42 um, the trim bench at ss -40 C found the step from code 15 to
16 at 1.86 mV and the steps from 7 to 8 and from 23 to 24 about 0.02 mV short, while the other
steps sat near 1.96 mV. The threshold nodes themselves showed the same pattern: gp - gn just before
the latch fired followed the trip points within 0.03 mV, so the comparator was not at fault.

## Cause

In p2 the threshold switch conducts while the bank units return to the trim midpoint. At ss -40 C
the switch (gate at VDD, source near VCM) is slow enough that a node does not settle within one
p2, so the charge that the switch passes while the bank is still on its way back is only partly
restored before p2 ends, and the sampled level moved with the code. The movement of the bank in p1
was exact (1.977 mV a code). Each bit returned through its own 0.42 um switch, so the 16-unit bit
took 16 times as long as the 1-unit bit, and the charge lost grew with the square of a bit's weight
rather than with its weight.

## Fix

The four switches of bit k are 0.42 um times 2^k wide, so every unit returns to mid with the same
time constant and the charge lost is in proportion to the code. What remains is a gain error of
about 0.8% at ss -40 C (the sampled level moves 0.016 mV a code), set by the return of the shared
trim rails, which makes every step smaller alike and leaves no step outside the others.
