Crossed corners
===============

The locked corners move process, supply, temperature and the passives together (tt 1.8 V 27 C;
ss 1.71 V -40 C with high R and C; ff 1.89 V 85 C with low R and C). The specification's ranges
also allow crossings of them, so each block's shortest bench is run once at the crossings below,
outside CI, from benches/crossed.toml. That configuration repeats the benches of
signoff/gemsig.toml at corners of its own and holds no locked row.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply
     - Temperatures
     - R and C
   * - ss_hv (slow and cold at the high supply)
     - ss
     - 1.89 V
     - -40 C
     - high
   * - ff_lv (fast and hot at the low supply)
     - ff
     - 1.71 V
     - 85 C
     - low
   * - ss_lowrc (passives against slow transistors)
     - ss
     - 1.71 V
     - -40 C, 85 C
     - low
   * - ff_highrc (passives against fast transistors)
     - ff
     - 1.89 V
     - -40 C, 85 C
     - high

Each point was run as `signoff sim benches/crossed.toml BENCH --corner CROSSING --at temp=T`;
`make crossed` runs them all.

First integrator
----------------

The ota and settle benches of the first integrator, on the schematic, run on 2026-12-20 on commit
4f43d8a (the first cut's integ1, which the layout draws).

.. list-table::
   :header-rows: 1

   * - Crossing
     - Temperature
     - OTA1 gain (dB)
     - OTA1 phase margin (deg)
     - OTA2 phase margin (deg)
     - CM phase margin (deg)
     - Settling (ns)
   * - ss_hv
     - -40 C
     - 59.67
     - 86.71
     - 88.60
     - 87.96
     - 17.68
   * - ff_lv
     - 85 C
     - 57.26
     - 85.42
     - 87.60
     - 87.97
     - 16.45
   * - ss_lowrc
     - -40 C
     - 58.95
     - 90.98
     - 100.47
     - 91.65
     - 16.18
   * - ss_lowrc
     - 85 C
     - 58.55
     - 86.82
     - 91.87
     - 88.00
     - 17.48
   * - ff_highrc
     - -40 C
     - 58.41
     - 86.04
     - 87.16
     - 88.20
     - 17.20
   * - ff_highrc
     - 85 C
     - 58.05
     - 86.24
     - 87.51
     - 88.47
     - 19.06

Every figure meets its row (gain at least 50 dB, phase margins at least 60 and 45 degrees,
settling within 40 ns), so no crossing of the first integrator is kept as a row.

Comparator and ladder
---------------------

The trim bench of the rebuilt comparator (one cmp_unit with the shared ladder and the trim rails
loaded by fourteen more banks), on the schematic, run on 2026-12-20 on commit 69f66a3 with
`signoff sim benches/crossed.toml trim --corner CROSSING --at temp=T`.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Temperature
     - Reach (mV)
     - Largest step (mV)
     - Smallest step (mV)
     - Outer trip error after a trim at VCM (mV)
     - Decision time (ns)
   * - ss_hv
     - -40 C
     - 30.57
     - 1.983
     - 1.952
     - -0.70
     - 0.33
   * - ff_lv
     - 85 C
     - 30.17
     - 1.952
     - 1.936
     - -0.44
     - 0.29
   * - ss_lowrc
     - -40 C
     - 30.06
     - 1.963
     - 1.915
     - +1.44
     - 0.45
   * - ss_lowrc
     - 85 C
     - 30.13
     - 1.951
     - 1.936
     - +1.58
     - 0.41
   * - ff_highrc
     - -40 C
     - 30.60
     - 1.994
     - 1.962
     - -0.71
     - 0.25
   * - ff_highrc
     - 85 C
     - 30.61
     - 2.152
     - 1.970
     - -0.65
     - 0.29

The reach held at every crossing, and the largest step missed the specification's 2 mV at
ff_highrc 85 C (2.152 mV), which came from the deck's loose truncation tolerance
(doc/failures/trim_latch_truncation.md). The trim bench of trim_step attempt 3 (switches by weight,
trip points from settled windows, trtol 7) with the ladder's taps-on-VCM switches was run at all six
points on commit 30a5034 with ``make crossed CROSSED_BENCHES=trim`` (12.7 CPU minutes for the six):

.. list-table::
   :header-rows: 1

   * - Crossing
     - Temperature
     - Reach (mV)
     - Largest step (mV)
     - Smallest step (mV)
     - Outer trip error after a trim at VCM (mV)
     - Decision time (ns)
   * - ss_hv
     - -40 C
     - 30.64
     - 1.982
     - 1.974
     - -0.71
     - 0.35
   * - ff_lv
     - 85 C
     - 30.19
     - 1.952
     - 1.944
     - +1.53
     - 0.31
   * - ss_lowrc
     - -40 C
     - 30.11
     - 1.947
     - 1.939
     - +1.46
     - 0.45
   * - ss_lowrc
     - 85 C
     - 30.17
     - 1.952
     - 1.944
     - +1.59
     - 0.42
   * - ff_highrc
     - -40 C
     - 30.65
     - 1.981
     - 1.974
     - -0.72
     - 0.26
   * - ff_highrc
     - 85 C
     - 30.69
     - 1.987
     - 1.975
     - -0.57
     - 0.28

Every crossing meets both trim rows, so none is kept as a row. The closest is the largest step at
ff_highrc 85 C, 1.987 mV, 13 uV (0.65%) under the limit.

Not run at the crossings: the cal bench (the array through the adder, about 9 CPU minutes a seed)
and the modulator bench (about 45 CPU minutes a run). clkgen has no bench of its own, and its phases
were checked at the crossings only through the benches above.

Adder, ladder and DAC units in the model
----------------------------------------

The model bench (the adder's branch weights on the quantizer, the ladder's thresholds and the sixteen
DAC units of one draw, then the model at -6 dBFS with every other block at its specification limit)
was run at every crossing with two mismatch draws, on commit 86596ed's benches, with
`signoff sim benches/crossed.toml model --corner CROSSING --at temp=T`.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Temperature
     - g (draw 1)
     - Threshold spacing (mV, draws 1 and 2)
     - SNDR (dB, draws 1 and 2)
   * - ss_hv
     - -40 C
     - 0.1818
     - 21.80, 21.51
     - 75.76, 74.24
   * - ff_lv
     - 85 C
     - 0.1700
     - 21.76, 21.47
     - 73.12, 70.73
   * - ss_lowrc
     - -40 C
     - 0.1687
     - 21.71, 21.40
     - 72.25, 70.35
   * - ss_lowrc
     - 85 C
     - 0.1694
     - 21.72, 21.43
     - 72.74, 70.57
   * - ff_highrc
     - -40 C
     - 0.1822
     - 21.85, 21.56
     - 75.58, 73.86
   * - ff_highrc
     - 85 C
     - 0.1828
     - 21.85, 21.57
     - 76.00, 74.15

Every point meets the 64 dB of sndr_at_limits. With low MIM capacitance g falls to about 0.169,
because the comparators' input capacitance does not scale with the MIM, while the ladder's spacing
stays put, so the quantizer's gain falls by about 4% and the SNDR by 2 to 4 dB against the points
with high capacitance. None of these is kept as a row. The cal and modulator benches were not run at
the crossings, because the cal bench's phase sources hold clkgen's edges at the three locked corners
only.

What failed at the crossings
----------------------------

Over all the crossings, the one miss was the first rebuilt comparator's largest trim step at
ff_highrc 85 C (2.152 mV against 2 mV), which came from the trim bench's truncation tolerance and
was mended in trim_step attempt 3. Every other block and row held at every crossing that was run.
