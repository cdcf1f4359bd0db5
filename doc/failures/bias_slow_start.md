# Slow bias start-up

## Failure

From a supply ramp, vbp rose with the supply and then fell at about 10 mV/ns, so the OTAs were not biased until about 150 ns. The settle bench spent most of its time waiting.

## Cause

vbp carried a 0.2 pF decoupling capacitor to vdd and about 1 pF of PMOS source gates, discharged by a 10 µA mirror. vbpc and vbnc had the same kind of decoupling, and vbn a 0.8 pF capacitor charged by IBIAS alone.

## Fix

The PMOS diode branch runs at 40 µA (four unit mirrors), the extra decoupling on vbp, vbpc and vbnc was removed, and the vbn filter capacitor is 0.25 pF. The bias is up within about 100 ns of the supply ramp, and the bias cell draws about 60 µA from vdd.
