# OTA multiplier and netgen

## Failure

spice/integ1.spice instantiates OTA1 as ota_fc with m=3. ngspice scales every device of the instance and keeps one set of inner nets, so the first layout drew one OTA with three times the fingers. netgen reads m on a subcircuit as three instances with their own inner nets (fold, tail and cascode nodes), and the match failed on those nets.

## Fix

The layout draws three OTA copies, each with its own inner nets and its own common-centroid input pair. The SPICE level is unchanged, and the extracted netlist differs from the m=3 schematic only in that the copies' inner nets are no longer tied.
