# Comparator trip points that followed the last decision

## Symptom

The first trim bench run of the rebuilt comparator (tt, 27 C) found trip points at vcm that moved
by 2 to 5 mV between adjacent codes, against 2.1 mV expected, and codes 4 to 7 trip within 1 mV of
each other. The trim itself was right: the threshold nodes moved by 2.10 mV per code.

## Cause

The StrongARM outputs drove a NAND output latch directly. Each NAND input sees a gate capacitance
that depends on the state of the other NAND input, so rp and rm carried loads that followed the
last decision, and the latch favoured it by several mV referred to the preamplifier input.

## Fix

An inverter on each of rp and rm drives a NOR output latch, so both StrongARM outputs see the same
load whatever the stored code. The steps at tt then came out between 1.94 and 1.98 mV.
