# Threshold gates kicked behind the select switch

## Symptom

On the outermost threshold (tap14 against tap0) the trim bench found the trip point 15 mV to 40 mV
below the 205 mV threshold, and the figure changed by 24 mV between runs at reltol 1e-3 and 1e-4.

## Cause

When lat rises the tail falls from about 0.57 V to ground, and the gate charge of each input device
kicks its gate. The signal gates sit on the adder, about 143 fF for each comparator, and dipped by
50 mV. The threshold gates sit behind the tap-or-VCM switch on a few femtofarads and dipped by 230 mV,
so the threshold pair lost most of its transconductance during the decision, and the result depended
on how finely the simulator followed the recovery.

## Fix

Each threshold gate (gp, gn) carries 150 fF of cap_mim_m3_1 to vss inside the comparator, so both
pairs take a similar kick and recover at a similar rate. With the final comparator the trip error at
the outermost threshold after a trim at VCM lies between -11.7 mV (ss 27 C) and +8.2 mV (ff 27 C).
