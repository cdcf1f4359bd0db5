# Detailed route of gemsig_ctrl slowed by the core margin

## Symptom

The first run of the flow, with a core margin of 1 um, took 14 minutes. Its detailed router spent
32 iterations clearing met3 spacing violations between the pins at the die's edge and the stacked
vias of the VDD and VSS rings.

## Cause

With 1 um between the core and the die, the pin shapes and the power ring's via stacks sat closer
than the met3 spacing allows wherever a pin fell beside a ring via, so every rip-up moved the
violation instead of removing it.

## Fix

The core margin is 4 um (CORE_MARGIN in flow/config.mk). The route then closes with no violation,
and a whole run takes 3.5 to 5 minutes on 2 cores, most of it the router's pin access, which the
stock scripts run once in global and once in detailed route.
