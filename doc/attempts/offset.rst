Attempts on offset
==================

The offset row holds every comparator within 4 mV of its own threshold pair after calibration, at
the quantizer input, over 10 mismatch seeds at tt, ss and ff.

Attempt 1
---------

Design: cmp_unit with nfet_01v8_lvt signal and threshold pairs of W = L = 2 um, a 5-bit MOS-capacitor
trim and a half-step capacitor switched by CAL, calibrated at VCM by gemsig_ctrl.

Run: the cal bench in `make test` (`signoff run signoff/gemsig.toml -j 8`) on commit 1d2edd9, 10 seeds
at each corner.

Result: worst trimmed offset 19.3 to 21.4 mV at tt, 14.3 to 24.1 mV at ss and 21.3 to 25.4 mV at ff,
against 15.4 to 38.6 mV untrimmed. In the bench records the centre comparator (threshold 0) ends
within about 1 mV at tt, while the error of the others grows with their threshold, by about 7 to 8%
of it at tt and ff. A calibration at VCM cannot see such a gain difference between the signal pair
and the threshold pair. At ss the centre comparator itself ends 4 to 8 mV off, so the calibration
condition and the normal condition also differ there.

Attempt 2
---------

Design: a static differential-difference preamplifier (nfet_01v8_lvt pairs of 3 um by 3 um, both
pairs cascoded and alike, separate tail mirrors of 20 um by 4 um, gain about 5 to 6.5) ahead of the
StrongARM, with the threshold pair on sampled threshold nodes and the trim on those nodes (see the
trim_step attempt 2).

Run: the trim bench, as for trim_step attempt 2, on one comparator without mismatch. The offset
row itself needs the cal bench, which is being rewritten for the new quantizer ports and was not run
on this design.

Result, as a proxy: the trip error at the outermost threshold (156 mV) after a trim at vcm is
-0.58 to +1.49 mV over the nine runs, against -11.7 to +8.2 mV for attempt 1. It holds the
calibration residual (within half a step of 0.98 mV) and a systematic gain ratio between the
signal and threshold pairs of 0.20 to 0.43%, mostly the sampling switch's channel charge on the
threshold nodes. The gain ratio alone is over the 0.15% that the residual-offset budget allows.

The array through the adder: the rewritten cal bench (the whole quantizer driven through the real
adder cell, calibration by gemsig_ctrl, then each comparator bisected at its own threshold) was run
at tt on two seeds with the same comparator, `signoff sim signoff/gemsig.toml cal --corner tt
--samples 2 -j 2`, at commit 4c2abec's bench with a 4-bit probe of 3 mV. In both seeds the
comparators tripped at about 0.88 of their thresholds, for example +19.3 mV at -133 mV and -18.1 mV
at +154 mV, while the centre comparator ended within 1.1 mV. The array therefore misses the row by
about the same margin as attempt 1, for a reason that the single comparator on the trim bench does
not show. The records of these runs are the bench's offsets.txt files. The figures of the CI run
are in the README's results table.
