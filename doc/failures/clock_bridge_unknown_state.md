# Calibration ended after 11 cycles

## Symptom

In the first whole-modulator runs CAL fell about 11 cycles after reset release, against the 22 of
the search, and the logic bench in Icarus gave 22.

## Cause

The modulator bench fed CLK to gemsig_ctrl through an adc_bridge with separate low and high
thresholds (0.3 and 0.7 of VDD). Between them the bridge output is unknown, so each rising clock
edge went 0 to X to 1, and Icarus took both steps as rising edges. The logic ran at twice the clock.

## Fix

The bridge has one threshold at half of VDD, so an edge never passes through an unknown state.
