# Trim codes of every seed changed when clkgen left the cal bench

## Symptom

The cal bench with bench sources in place of clkgen gave different trim codes at tt seed 1 for all
but one comparator, and the untrimmed offset of comparator 11 moved from 34.4 mV to 10.7 mV. No
change of phase timing moves an untrimmed offset by 24 mV.

## Cause

ngspice draws the mismatch of the kit devices instance by instance in deck order. clkgen (92 MOS)
and then the two inverters of the cal buffer came before the adder and the quantizer, so the same
seed drew a different mismatch sample for every comparator.

## Fix

The new bench placed its cal buffer after the quantizer, so the adder and the quantizer took the
first draws after the bias cell, and it was compared with the bench of commit 7b61c9d with clkgen
moved after the quantizer, which gives both the same draws. The ladder's taps on VCM under CAL
(doc/failures/threshold_common_mode.md) added 15 devices ahead of the comparators in the same
change, so the seeds of the bench as kept draw other samples than those of commit 7b61c9d.
