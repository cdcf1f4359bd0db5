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
