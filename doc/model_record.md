# Model record

These figures come from the real-number model, made by `make model POINTS=65536 DRAWS=10 MODEL_JOBS=2 MODEL_SEED=1 on commit 89066ba` (model/sweep.py, then model/plots.py, which writes this page and the plots beside it). Each run has 65536 points after 64 cycles of warm-up.

The loop runs with nominal capacitors and every other block at the specification's limits: OTA1 gain 316.2 V/V, settling to 0.1% in 40 ns (a time constant of 5.79 ns over the 45 ns of p2), comparator trip points 4 mV off their thresholds with alternating signs, and kT/C of 1 pF a side at 300.15 K. The draws add the kit's MIM mismatch (0.47%/sqrt(W L in um^2) for each instance) to the sixteen DAC units and the adder's three branches.

| Input level (dBFS) | SNDR (dB) |
|---|---|
| -80 | 0.5 |
| -70 | 11.3 |
| -60 | 22.2 |
| -50 | 31.2 |
| -40 | 41.2 |
| -30 | 49.1 |
| -20 | 60.0 |
| -10 | 69.1 |
| -6 | 74.6 |
| -3 | 76.9 |
| -1 | 74.8 |
| 0 | 30.8 |

| Mismatch draw at -6 dBFS | SNDR (dB) |
|---|---|
| 1 | 72.7 |
| 2 | 72.3 |
| 3 | 73.8 |
| 4 | 74.4 |
| 5 | 73.6 |
| 6 | 74.4 |
| 7 | 71.5 |
| 8 | 74.3 |
| 9 | 74.4 |
| 10 | 74.8 |

The ideal loop (no circuit error, no noise) gives 77.2 dB at -6 dBFS.
The worst draw gives 71.5 dB, against the specification's limit of 64 dB and its stretch of 72 dB.
Runs that failed: none.

![SNDR against level](model_sndr_level.png)
![SNDR of the draws](model_draws.png)
![Spectrum](model_spectrum.png)
