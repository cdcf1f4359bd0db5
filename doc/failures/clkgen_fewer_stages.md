# clkgen with fewer stages spread the modulator's codes

## Symptom

To remove time points from the modulator run, clkgen was redrawn with 80 MOS instead of 92: the
feedback delay that sets the non-overlap became two inverters of L = 1.55 um instead of four of
L = 1 um, and the calibration buffer two inverters instead of four. A standalone deck with lumped
loads gave the first cut's phases within 0.07 ns at all nine corner and temperature points. In the
modulator at ss, though, the time from the latch clock to p2 (the comparators' decision window)
fell from 2.67 ns to 2.56 ns, and at tt with +0.25 FS the first 64 averaged codes spread: 15 of them
away from 9 and 10 and one at 7, against 4 for the first cut. With L = 1.6 um the window at ss was
2.64 ns and 8 codes were away from 9 and 10, still with a 7. A single inverter of L = 6 um, tried
first, cut the non-overlap at ff -40 C from 2.36 ns to 2.09 ns.

## Cause

Not isolated. The long-channel stages feed slow edges into the non-overlap NOR gates, and in the
modulator, with its real loads and supply, they move the phases differently than in the lumped
deck. Without mismatch the loop is sensitive to single comparator decisions near a threshold, so a
shorter decision window shows up as spread codes. A 6 um channel is not velocity saturated, so its
delay follows temperature and threshold more than the short inverters it replaced.

## Fix

The first-cut clkgen is kept. A change to clkgen needs the whole-run code check at tt, not only the
standalone timing deck.
