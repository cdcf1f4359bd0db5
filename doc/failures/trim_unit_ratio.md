# Trim step 5% larger at ss -40 C

## Symptom

With the fixed part of each threshold node drawn as one 13.85 um square MIM capacitor and the bank
as 2 um squares, the trim bench gave a mean step of 1.96 mV at tt 27 C and 2.07 mV at ss -40 C,
which is more than the 1.7% window that the trim_range and trim_step rows leave.

## Cause

The step is 4 C_u V_t / C_node. The kit's MIM model scales the area and perimeter parts of the
capacitance differently at the cap corners, so a small unit and a large plate do not keep their
ratio from corner to corner.

## Fix

The fixed part is drawn from the same 2 um unit as the bank (43 units), so every MIM capacitor on
the node scales alike and the step follows the corners only through the threshold gate and the
switch junctions.
