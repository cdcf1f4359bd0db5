# Model record

These figures come from the real-number model, made by `make model POINTS=65536 DRAWS=10 MODEL_JOBS=2 MODEL_SEED=1 on commit 731649d` (model/sweep.py, then model/plots.py, which writes this page and the plots beside it). Each run has 65536 points after 64 cycles of warm-up.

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

## Corners

The level sweep is repeated at the specification's corners with the model's parameters measured on transistors at each corner, made by `make model MODEL_JOBS=2 on commit 731649d` through `signoff sim model/corners.toml level --corner CORNER` (model/corner_bench.py). The block runs (benches/blocks.py) measure, without mismatch, both integrators (OTA gain, loop time constant, slew, swing, offset and the OTA1 noise estimate), the adder's branch weights, the ladder's thresholds and the sixteen DAC units. The model then runs at each level with 65536 points, seed 1 and kT/C at the corner's temperature. The comparators have no offset before trim, and the model runs the calibration itself (gemsig_ctrl against the model) to choose their codes. It chose code 15 for every comparator at every corner and level, which leaves each trip point half a trim step (0.98 mV) below its threshold, because an offset of exactly zero sits on the boundary between two codes.

| Input level (dBFS) | tt (dB) | ss (dB) | ff (dB) |
|---|---|---|---|
| -80 | 1.6 | 4.3 | 0.5 |
| -70 | 12.1 | 14.0 | 10.8 |
| -60 | 20.4 | 20.3 | 19.0 |
| -50 | 30.8 | 30.9 | 29.3 |
| -40 | 40.5 | 42.2 | 39.6 |
| -30 | 51.0 | 52.7 | 49.3 |
| -20 | 60.8 | 62.5 | 58.6 |
| -10 | 70.9 | 72.1 | 69.3 |
| -6 | 74.8 | 75.6 | 73.5 |
| -3 | 77.6 | 79.7 | 76.4 |
| -1 | 78.7 | 75.4 | 78.5 |
| 0 | 30.8 | 30.8 | 30.7 |

| Corner | Supply and temperature | SNDR at -6 dBFS (dB) | Peak SNDR (dB) | Block runs CPU (s) | Model CPU (s) | Wall time (s) | Result |
|---|---|---|---|---|---|---|---|
| tt | 1.8 V, 27 C | 74.8 | 78.7 at -1 dBFS | 21 | 87 | 114 | ran |
| ss | 1.71 V, -40 C | 75.6 | 79.7 at -3 dBFS | 20 | 94 | 120 | ran |
| ff | 1.89 V, 85 C | 73.5 | 78.5 at -1 dBFS | 27 | 82 | 118 | ran |

| Corner | OTA1 gain (V/V) | OTA1 loop time constant (ns) | OTA1 slew (V/us) | OTA1 swing (V) | OTA1 noise (uV rms) | Adder u weight | Mean DAC unit (fF) |
|---|---|---|---|---|---|---|---|
| tt | 867 | 1.66 | 186 | 1.29 | 142 | 0.1762 | 62.50 |
| ss | 886 | 1.54 | 163 | 1.17 | 116 | 0.1816 | 72.07 |
| ff | 799 | 1.69 | 212 | 1.35 | 165 | 0.1697 | 53.75 |

The OTA1 loop time constant comes from the crossing of the first integrator's loop held in p2. The runs at the limits take the specification's settling of 0.1% in 40 ns instead.

![SNDR against level](model_sndr_level.png)
![SNDR of the draws](model_draws.png)
![Spectrum](model_spectrum.png)
![SNDR against level at each corner](model_sndr_corners.png)
