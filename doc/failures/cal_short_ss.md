# Adder output not settled when the search starts at ss

## Symptom

In the cal bench at ss, every seed kept 4 to 9 comparators between 3 and 10 mV after trim, with
either sign and at inner and outer thresholds alike, while tt and ff held almost every comparator
within 3 mV at the same seeds. With comparator 12 of seed 1 saved, its decisions matched its
preamplifier output, and the input was wrong instead: under CAL the adder output still carried a
few millivolts while the search took its most significant bit.

## Cause

The first 14 cycles of ss seed 1 were rerun with a zero-volt source in series with each CAL short
and top-plate reset device of the adder, and with the preamplifiers' tail bias saved.

The preamplifiers' bias (vtail) rises from 0.58 V to 0.70 V between 0.75 and 0.90 us. As their
tails turn on, the common source of each signal pair falls from about 0.93 V to 0.24 V at 0.8 us and
to 0.17 V at 0.9 us, and creeps back to 0.19 V by 1.2 us. The gate charge of the fifteen signal
pairs (nfet_01v8_lvt, 3 um by 3 um) is drawn from yp and yn all that time. Through the CAL shorts
this was 1.32 and 0.96 uA at 0.8 us, 0.38 and 0.42 uA at 0.9 us and 0.05 and 0.12 uA at 1.0 us.

At VCM, 1.71 V and -40 C the CAL short is the nfet alone. The nfet_01v8_lvt of 1 um has about
40 kohm in an operating point without mismatch, and the pfet_01v8 of 2 um has 4.7 Mohm. Near
threshold the mismatch of the two nfets matters a great deal, and in the run they had 32 and
48 kohm. The two nearly equal load currents therefore pulled yp 12.2 mV and yn 20.1 mV below VCM at
0.9 us, a differential of 7.9 mV. The top-plate reset devices do the same in p2. The error lasts as
long as the load current, and the shorts' time constant with the adder output (about 110 ns) is
short beside it. At tt the same nfet has about 3.9 kohm, so the differential stays under 0.25 mV.

The search takes the three votes of its most significant bit from the latch edges at 0.86, 0.96
and 1.06 us, where yp - yn was 8.34, 6.14 and 3.22 mV at seed 1 and -6.13, -4.55 and -2.76 mV at
seed 2. A comparator within that distance of balance takes a wrong most significant bit, and the
later bits cannot undo it.

## Fix

The pfets of the CAL short (M16, M32), which pass almost nothing at VCM at ss, are replaced by two
nfet_01v8_lvt of 3 um (two fingers) from yp to yn, one each way, gated by cal. A differential
short carries no common-mode current, so the load current no longer reaches yp - yn through the
mismatch of the two shorts to VCM. Each new device has 22 kohm at VCM at ss -40 C (1.3 kohm at tt),
so the pair shorts yp to yn through about 11 kohm. The nfets M15 and M31 still hold the common mode.
The cell keeps its device count, so every seed draws the same mismatch as before in the
comparators.

| Latch edge (us) | 0.86 | 0.96 | 1.06 | 1.16 |
|---|---|---|---|---|
| seed 1, before (mV) | 8.34 | 6.14 | 3.22 | 1.39 |
| seed 1, after (mV) | 0.17 | 0.08 | 0.02 | 0.00 |
| seed 2, before (mV) | -6.13 | -4.55 | -2.76 | -1.48 |
| seed 2, after (mV) | -0.41 | -0.23 | -0.08 | -0.03 |

The width is set by the adder gain. The new devices add about 2.3 fF to each output (3.3 fF for
the two junctions less 1.0 fF for the pfet), which lowers g by 0.083% at tt, 0.087% at ss and 0.077%
at ff (an ac analysis of the adder in p1 with its comparator load lumped to give the g of 0.1767
measured at tt). A width of 4 um would lower g by 0.12%.

The offset row still fails at ss after this fix, for a reason that depends on the threshold and
not on the search (Attempts on offset, attempt 4).
