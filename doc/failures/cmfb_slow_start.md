# Slow common-mode start-up

## Failure

After power-up the output common mode of integ1 started near 1.4 V and came down by only about a quarter of its error per clock cycle, so it was still 28 mV high after eight cycles of reset.

## Cause

The first sinks were W=10, L=1 per unit, so cmc carried about 0.5 pF of gate capacitance in OTA1 against 100 fF sense and 50 fF refresh capacitors. Each refresh then corrected only a small share of the charge error on the sense capacitors.

## Fix

The sinks are W=7, L=0.5 (about a third of the gate area, sized so that cmc sits near vbn), and the refresh capacitors are 200 fF per side. The refresh now happens on p2 and the sharing on p1, so the larger capacitors load the outputs of integ1 while they hold rather than while they settle. The common mode settles within about two clock cycles once the bias is up, and the loaded gain of OTA1 stays near 58 dB at tt.
