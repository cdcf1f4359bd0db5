# False operating point in the ota bench

## Failure

The first ota bench set the DC level of each OTA's common-mode control with a bench servo, a voltage-controlled source equal to vbn plus 20 times the output common-mode error, fed to cmc through a large inductor and also tied to cmo. At tt −40 °C, and again at tt 85 °C after the reference had been fixed, the operating point converged to vbn ≈ −0.9 V with every OTA off, and the loop gain came out near 1e-7.

## Cause

The state is self-consistent. With the outputs low, the servo drives cmo far below ground. The CMFB switch between the refresh capacitor and vbn then sees a large gate-source voltage although its gate is low, conducts, and pulls vbn down, which lowers the servo's own reference further.

## Fix

The servo was removed. In the ota bench, 1e10 H inductors hold the outputs at VCM, the summing nodes at VCM, and cmc and cmo at vbn, which is the state the switched-capacitor CMFB and the reset leave. The inductors are open above 10 kHz, where the margins are read, so the loops are measured without any bench amplifier in them.
