# Staggered gate contacts of short multi-finger switches

## Failure

The first draw of integ1 gave each top-plate and reset switch one generator cell with its m as fingers (nf=8, 24 and 2 at L=0.15). At L=0.15 the finger pitch (0.44 um) is narrower than a gate contact pad (0.46 um), so the kit's generator puts the gate contacts of alternate fingers at the bottom of the device even with botc=0. The gate strap, drawn on the pads found at one end, then ran across the source and drain stubs. Magic reported metal 1 spacing errors and extraction shorted outp to outn.

## Fix

Switches at L=0.15 are drawn as single-finger generator cells, one per m. The OTA devices (L of 0.3 um and more) keep their fingers, because their pitch leaves room for every pad on top.
