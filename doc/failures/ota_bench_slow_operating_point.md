# Slow operating point in the ota bench

## Failure

With the real second integrator as the load of the first, each with its own high-gain DC servo, the operating point of the ota bench failed direct Newton iteration at several corners. ngspice fell back to gmin stepping and at ff −40 °C to a transient operating point, and one run took over 10 CPU minutes against a budget of 1.

## Cause

The two coupled servo loops, together with the floating nodes of the switched-capacitor network and the sparse solver, made each Newton step slow and the iteration unstable.

## Fix

The load of integ1 in the ota bench is its real circuit modelled with kit parts: C_s2 as four cap_mim_m3_1 units per side behind tgate switches on p1d and p2d, and the adder's x1 branch as cap_mim_m3_1 behind tgate switches on pa. The DC levels are held by inductors instead of servos, and the deck uses the KLU solver. A run now takes 4 to 41 CPU seconds. The settle bench still uses the real integ2 and adder, since a transient from a supply ramp has no operating point to find.
