# Comparator output shorted to an integration node

## Symptom

The first comparator netlist gave both q and qb near 1.2 V while the latch was firing, and a slow ramp
produced no clean transition at any trim code.

## Cause

The integration nodes of the StrongARM were named P and Q. SPICE folds names to lower case, so the
internal node Q was the output port q, and the output latch fought the input pair.

## Fix

Internal nodes carry lower-case descriptive names (intp and intn on the input pair, regp and regn on
the cross-coupled latch, bankp and bankn behind the series trim capacitors).
