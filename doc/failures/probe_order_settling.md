# Outermost comparator probed before its threshold settled

## Symptom

With the decisions resolved, the cal bench at tt still reported comparator 0 (threshold -152 mV)
between 3 and 9 mV in both seeds, while the other comparators of those seeds ended within 3 mV.

## Cause

The probe began with comparator 0 three cycles after CAL fell. Under CAL the taps sit on VCM, and
when CAL falls the outer threshold nodes (about 1.5 pF each) follow their taps back through the
string. At the first probe decision comparator 0's threshold node was still 4.2 mV from its final
value, 1.2 mV at the second and 0.2 mV at the third.

## Fix

The probe (benches/cal_probe.sv) takes the comparators from the centre outwards (7, 8, 6, 9 and so
on to 0), so the outer ones are probed 39 cycles or more after CAL falls. tests/logic/cal_probe_tb.sv
checks the order. In the CI run of commit e17ccc3, 8 of 10 seeds at tt held every comparator within
3 mV, and comparator 0 still missed in seed 2 (6.09 mV), so the order removed the bench's share of
that error but not all of it.
