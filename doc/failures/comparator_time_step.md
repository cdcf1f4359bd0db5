# Comparators of the array deciding against 190 mV

## Symptom

With fifteen comparators behind the real adder and clkgen at tt 27 C (KLU, ngspice's default
tolerances as in the modulator bench), several comparators kept a wrong decision for many cycles,
one against 190 mV of preamplifier output. The same comparator on the trim bench decided
correctly.

## Cause

The StrongARM's input pair sees the preamplifier output at about 1.3 V, so its integration nodes
(ap, an) fell from VDD in about 20 ps. The simulator stepped over the whole evaluation in one
0.25 ns step near the clkgen edge and the outcome was numerical. The trim bench, at reltol 1e-4
and with a pulse source for lat, resolved it.

## Fix

ap and an are reset to VDD while lat is low and carry one 2 um MIM unit (9 fF) each, which
stretches the evaluation to a few hundred ps. Comparators 4 and 5 then decided correctly at
-76 mV and -194 mV on the same run.
