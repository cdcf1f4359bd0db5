# Gain ratio error from the threshold sampling switch

## Symptom

With a transmission gate of a 4 um nfet_01v8_lvt and a 2 um pfet_01v8 sampling each threshold node,
the trim bench found the outermost threshold 0.58% too wide at tt 27 C against a trip at vcm,
while the rows budget 0.15% for the systematic gain ratio.

## Cause

The channel charge that a switch leaves on the node when p2 falls depends on the tap voltage. Both
devices of a transmission gate add to that dependence rather than cancel it, so the error on each
threshold node grew with its tap's distance from vcm.

## Fix

Each threshold node is sampled by a single 2 um nfet_01v8_lvt. The error fell to 0.27% at tt and
0.15% at ss -40 C. The switch is about 80 kOhm at ss -40 C, so a node settles over several cycles
after CAL changes, which the calibration's idle cycles and the bench's acquisition windows cover.
