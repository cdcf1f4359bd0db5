# Estimated wire loads in the schematic of a drawn block

## Failure

signoff's LVS of integ1 failed with "the schematic holds ideal elements": the leaf cells dac_unit, tgate, ota_fc and cmfb_sc carry ideal capacitors as estimated wire loads, which no layout can hold.

## Fix

A drawn block loses its estimated wire loads, but tgate, ota_fc and cmfb_sc also serve integ2, which is not drawn. The Makefile derives dac_unit_drawn, tgate_drawn, ota_fc_drawn and cmfb_sc_drawn from the xschem netlists by dropping the ideal capacitors, and spice/integ1.spice uses these copies. The schematic of integ1 (the --schematic runs) is therefore without wire loads, and its extracted netlist carries the drawn wiring instead.
