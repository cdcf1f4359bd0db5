# d_cosim hangs on a wide output port

## Symptom

The first cosimulation deck of gemsig_ctrl (ngspice 45, d_cosim with `simulation="ivlng"`) loaded the
compiled Icarus image and then ran at full CPU without advancing the transient. The wrapper had one
17-bit input port and one 81-bit output port.

## Cause

The Icarus shim of d_cosim keeps the value of each port in a single 32-bit VPI word, and it walks the
changed bits of an output with a mask of `1 << (bits - 1)`. For a port wider than 32 bits the mask
never meets the changed bits, so the loop does not end. The shim also maps the instance's nodes onto
each port from its most significant bit down.

## Fix

The wrapper gemsig_ctrl_cosim keeps one input vector but splits its outputs into three ports of at
most 32 bits (`outputs_0`, `outputs_1`, `outputs_2`), all with ascending ranges. Node n of the
instance's output list is then bit n of the concatenated output, and the node order stays as below.

| List | Nodes, in order |
|---|---|
| inputs | clk, rst_n, cmp0 to cmp14 |
| outputs | trim0 to trim74, cal, cal_done, dout0 to dout3 |

A short ngspice deck with a constant comparator pattern checked the order: comparator 0 held high
ended at code 31, the others at code 0, and CAL fell 22 cycles after reset release.
