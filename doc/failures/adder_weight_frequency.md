# Adder weights refused at ss with mismatch

## Symptom

In the first cal runs with the model (fresh clone of commit 86596ed), ss seeds 5 and 10 stopped after
their probe with "branch u gives (0.1811-0.0061j), not a capacitive divider", so those runs printed
no figure at all.

## Cause

The block run measured the adder's branch weights with an AC run at 1 MHz and refused a ratio turned
by more than 30 mrad. At ss and -40 C the u branch turned by 28 to 34 mrad and the x2 branch by up
to 29 mrad, from the resistance of their switches and sources, a time constant of about 5 ns in the
u branch. The refusal was right about the run and wrong about the circuit. At 100 kHz the same deck
of ss seed 5 gave 3.4 mrad, and the u weight 0.18145 against 0.18119 at 1 MHz, so the 1 MHz run had
also read that weight 0.14% low.

## Fix

The adder runs are at 100 kHz (ADDER_FREQUENCY in benches/blocks.py). At ff and 85 C, where the open
reset switches leak and the phase would grow as the frequency falls, the three branches turned by
0.05 mrad or less at 100 kHz. The 30 mrad refusal stays. The time constant of about 5 ns in the u
branch at ss is well inside the 45 ns of p1, but it points to a switch resistance well above the 1 kohm that the
architecture sets for the first integrator's input switches at ss, and the adder's switches have not
been looked into further.
