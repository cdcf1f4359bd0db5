# Ill-conditioned common-mode loop gain

## Failure

The common-mode loop gain from the ota bench jumped by orders of magnitude between adjacent frequency points and its phase flipped by 180°, up to about 1 MHz, while the differential loop looked smooth.

## Cause

The break at cmo and cmc used a 1 F coupling capacitor and 1e15 H DC inductors. Next to nodes of about 100 fF their admittances differ by more than fifteen decades, so the AC solution lost its precision. Below about 10 kHz the held phases are also set by switch leakage of a few GΩ, which a circuit clocked at 10 MHz never sees.

## Fix

The coupling capacitor is 1 µF and the inductors 1e10 H, which keeps their resonances below 3 kHz. Phase margins are read from 10 kHz up, and the DC gain of OTA1 from the lowest point at 100 Hz, where it is checked to be flat.
