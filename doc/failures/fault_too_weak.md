# Planted bias fault that did not fail its row

## Symptom

In the fresh-clone run on commit 1d2edd9 the fault check failed: with the cascode diode of the
bias cell drawn at W=2 instead of 0.7, ota1_gain stayed between 50.0 and 51.0 dB, so the row still
passed.

## Cause

The slip was checked on an earlier bias cell. The final cell feeds vbp from a 40 uA branch and the
OTA sinks were shortened, which left the gain less sensitive to vbnc.

## Fix

The planted slip is now a dropped decimal point (W=7), which gave 49.2 dB at tt 27 C and 48.5 dB
at ff 85 C on a patched copy. The design itself was not changed.
