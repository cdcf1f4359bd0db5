# Trim step four times too large

## Symptom

With the MOS-capacitor trim bank connected straight to the integration nodes, a slow ramp at tt 27 C
found the trip points of codes 0 and 31 at -118 mV and +118 mV, a step of 7.6 mV. Adding 100 fF of
fixed MIM to each integration node hardly changed it.

## Cause

The smallest bank unit, an nfet_01v8 of 0.42 um by 0.15 um whose source and drain are switched between
0 and VDD, changes its gate capacitance by about 0.33 fF. The trip point moves by about
4 (I_D/g_m) ΔC/C per code, so a step of 2 mV with this unit needs about 130 fF on each integration
node, which costs resolve time and power.

## Fix

Each bank sits on its own node (bankp, bankn) behind a series MIM capacitor, reset to VDD with the
integration nodes. The divider scales the bank's weight by about (C_s / (C_s + C_bank))², so the
reach is set by C_s with the same unit. With 40 fF on each integration node (see the note on the
comparator's preamplifier gain) a series capacitor of 58 fF sets the reach at ss -40 C.
The bit drivers grow with the bit weight, because minimum inverters bounced under the 16-unit bank
and shrank the MSB step.
