# Quantizer supply cut off by a parameter of the same name

## Symptom

In the first cal bench runs on the transistor quantizer every comparator output sat between
0.03 V and 0.46 V for the whole run. The StrongARM regeneration nodes never precharged, CAL and
the trim lines were correct, and every trim code ended at 0. A single cmp_unit instanced at the
top of the same deck worked.

## Cause

The expanded netlist (`listing e`) showed the PMOS devices of every comparator connected to a
node named `{vdd}` instead of the supply. The deck header defines `.param vdd`, and ngspice 45
takes a node that stands past about the hundredth position of a subcircuit call for a reference to
a parameter of the same name. The quantizer call then had 115 nodes with `vdd` at position 114, so its
supply port was left on a floating node. A five-line deck with a 100-node subcircuit call and
`.param vdd` reproduces it, and the same call with the supply first in the port list does not.

## Fix

The quantizer level now lists `vdd` and `vss` first, and the cal bench also names its supply net
`vpwr`, which matches no parameter of the header or the kit. Any call of about a hundred nodes that
places a net named like a parameter behind the hundredth node has the same fault.
