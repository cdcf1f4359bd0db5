# Transmission gate conduction gap at ss

## Failure

The unit transmission gate (nfet_01v8_lvt W=4, pfet_01v8 W=4, both L=0.15) was meant to stay under 1 kΩ from 0.4 V to 1.4 V at ss. At ss (1.71 V, −40 °C) both devices are nearly off around mid-rail. The nfet_01v8_lvt threshold rises to about 0.79 V with its source at 0.9 V, and the pfet_01v8 threshold is about −1.1 V, so neither has overdrive between about 0.9 V and 1.1 V.

| Corner | Largest R_on, 0.4 V to 1.4 V | Where |
|---|---|---|
| tt, 27 °C | 2.6 kΩ | 1.1 V |
| ss, −40 °C | 40 kΩ | 1.0 V |
| ff, 85 °C | 1.3 kΩ | 1.3 V |

Widening the gate cannot close the gap: a 40 times wider unit would be needed, and the gate of the summing-node switch would load the OTA input.

## Consequence and what was done

The 1 kΩ target is unmet. A 62.5 fF unit behind 40 kΩ has a 2.5 ns time constant, which still settles to well below 0.1% in the 44 ns of p1d, so sampling accuracy holds. The switches that matter for the loop sit at VCM, where the nfet_01v8_lvt is still in weak inversion: the summing-node switch of integ1 is 24 units in parallel and the VCM switch 8, so the top-plate time constant stays well inside the loop bandwidth. The ota and settle benches include these switches and meet their rows at ss. A clock booster would remove the gap and is left as a possible later change.
