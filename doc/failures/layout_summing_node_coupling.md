# Summing-node coupling in the extracted ota bench

## Failure

After the DAC switches were put in one row per unit, the ota bench on the extracted integ1 stopped with "loop gain is not positive at the lowest frequency" at tt 27 C (phase -160 deg in p1, -126 deg in p2). The voltage injection still gave the schematic's gain, but the current injection returned more current than was injected.

## Cause

The summing-node tracks (sump, sumn) ran out to their port trunks beside the output tracks of the OTA's p row, over about 100 um, which left 0.42 fF from outp to sumn. That path is non-inverting, so with the loop broken at the summing node, where only the input gates load the node, the local loop through it has a gain of several and the current injection sees a negative admittance. In the closed integrator the node carries C_i1 and the top plates, and the same path has a loop gain near 0.14.

## Fix

The input pair's row is placed first in the core, next to the gap below the switch stack, and a port that is seen in one channel only keeps a short track with its label instead of a trunk. The extracted netlist has no capacitance left between the summing nodes and the outputs, and the bench gives 58.8 dB and 84.1 deg at tt 27 C.
