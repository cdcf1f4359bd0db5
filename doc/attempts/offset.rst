Attempts on offset
==================

The offset row holds every comparator within 4 mV of its own threshold pair after calibration, at
the quantizer input, over 10 mismatch seeds at tt, ss and ff.

Attempt 1
---------

Design: cmp_unit with nfet_01v8_lvt signal and threshold pairs of W = L = 2 um, a 5-bit MOS-capacitor
trim and a half-step capacitor switched by CAL, calibrated at VCM by gemsig_ctrl.

Run: the cal bench in `make test` (`signoff run signoff/gemsig.toml -j 8`) on commit 1d2edd9, 10 seeds
at each corner.

Result: worst trimmed offset 19.3 to 21.4 mV at tt, 14.3 to 24.1 mV at ss and 21.3 to 25.4 mV at ff,
against 15.4 to 38.6 mV untrimmed. In the bench records the centre comparator (threshold 0) ends
within about 1 mV at tt, while the error of the others grows with their threshold, by about 7 to 8%
of it at tt and ff. A calibration at VCM cannot see such a gain difference between the signal pair
and the threshold pair. At ss the centre comparator itself ends 4 to 8 mV off, so the calibration
condition and the normal condition also differ there.

Attempt 2
---------

Design: a static differential-difference preamplifier (nfet_01v8_lvt pairs of 3 um by 3 um, both
pairs cascoded and alike, separate tail mirrors of 20 um by 4 um, gain about 5 to 6.5) ahead of the
StrongARM, with the threshold pair on sampled threshold nodes and the trim on those nodes (see the
trim_step attempt 2).

Run: the trim bench, as for trim_step attempt 2, on one comparator without mismatch. The offset
row itself needs the cal bench, which is being rewritten for the new quantizer ports and was not run
on this design.

Result, as a proxy: the trip error at the outermost threshold (156 mV) after a trim at vcm is
-0.58 to +1.49 mV over the nine runs, against -11.7 to +8.2 mV for attempt 1. It holds the
calibration residual (within half a step of 0.98 mV) and a systematic gain ratio between the
signal and threshold pairs of 0.20 to 0.43%, mostly the sampling switch's channel charge on the
threshold nodes. The gain ratio alone is over the 0.15% that the residual-offset budget allows.

The array through the adder: the rewritten cal bench (the whole quantizer driven through the real
adder cell, calibration by gemsig_ctrl, then each comparator bisected at its own threshold) was run
at tt on two seeds with the same comparator, `signoff sim signoff/gemsig.toml cal --corner tt
--samples 2 -j 2`, at commit 4c2abec's bench with a 4-bit probe of 3 mV. In both seeds the
comparators tripped at about 0.88 of their thresholds, for example +19.3 mV at -133 mV and -18.1 mV
at +154 mV, while the centre comparator ended within 1.1 mV. The array therefore misses the row by
about the same margin as attempt 1, for a reason that the single comparator on the trim bench does
not show. The records of these runs are the bench's offsets.txt files. The figures of the CI run
are in the README's results table.

Attempt 3
---------

Cause: the cal bench of attempt 2 was rerun at tt with gp and gn of every comparator and the
internal nodes of comparator 7 saved. Two faults were found, one in the circuit and one in the
simulation, and the comparator itself was not among them.

- Under CAL the taps reached VCM only through the string, and the thirty threshold nodes (about
  45 pF) were still at a common mode of 0.22 to 0.86 V during the search, against 0.90 V on the
  signal pair (doc/failures/threshold_common_mode.md).
- With that fixed, comparator 7 of seed 1 still decided 0 with its preamplifier output 53.6 mV and
  74.3 mV positive at the latch edge, and 1 with 31.6 mV. ngspice stepped across the whole
  StrongARM decision in four or five points of about 150 ps, and the outcome followed the step
  (doc/failures/array_decision_time_step.md). The first 27 cycles of the same deck gave the same
  fifteen codes at trtol 1, at reltol 1e-4 and with breakpoints every 0.1 or 0.2 ns across the
  decision window, and seven of them differed from the codes of the bench as it was.

Design: the ladder holds each tap on VCM through an nfet_01v8_lvt of W = 4 um while CAL is high.
The comparator is that of trim_step attempt 3 (switches by weight, one inverter a bit).

Bench: breakpoints every 0.2 ns from 1.0 to 3.2 ns after each falling clock edge, phases from bench
sources with clkgen's measured edges (see the CPU time reference), and the probe taken from the
centre comparator outwards, because the outer threshold nodes follow their taps back from VCM
within about five cycles after CAL falls and the first probe decision of comparator 0 came three
cycles after it.

Runs: ``signoff sim signoff/gemsig.toml cal --corner tt --samples 2 -j 2``, seeds 1 and 2, on the
way to this design. The offsets are offsets.txt of each run. The probe places a trip point within
3 mV, so a comparator listed at about 0 lies within 3 mV and one at about 6 mV between 3 and 9 mV.

.. list-table:: Worst offset after trim at tt, mV
   :header-rows: 1

   * - Bench and circuit
     - seed 1
     - seed 2
     - comparators within 3 mV
   * - attempt 2 (CI run of commit 7b61c9d)
     - beyond 21 mV (comparator 0), 11 others about 12 mV
     - 12.1
     - 0 and 6 of 15
   * - taps on VCM under CAL, bench step control
     - 12.4
     - 12.4
     - 2 and 11 of 15
   * - the same at trtol 1 (2.3 times the CPU)
     - 6.6 (comparator 0), 5.6 (comparator 14)
     - 6.4 (comparator 0)
     - 13 and 14 of 15
   * - bench phases and decision breakpoints, probe from comparator 0 upwards
     - 2.6 (comparator 0)
     - 6.4 (comparator 0)
     - 15 and 14 of 15

In every accurate run the misses are comparator 0, which the probe took first, three cycles after
CAL fell, and once comparator 14. The probe now takes comparator 0 last. The bench phases draw a
different mismatch sample from the bench with clkgen (doc/failures/cal_mismatch_order.md), so the
codes of the last row do not compare one to one with the others.

Result: the cal bench in a fresh-clone ``bash .ci/run`` of commit e17ccc3, 10 seeds at each corner.

.. list-table:: Worst offset after trim of each seed, mV, and comparators within the probe's 3 mV
   :header-rows: 1

   * - Corner
     - Worst offset, seeds 1 to 10
     - Comparators within 3 mV, seeds 1 to 10
   * - tt
     - 0.13, 6.09, 0.17, 0.17, 0.21, 0.22, 0.19, 0.24, 6.31, 0.24
     - 15, 14, 15, 15, 15, 15, 15, 15, 13, 15
   * - ss
     - 9.53, 7.59, 6.36, 5.97, 5.79, 5.82, 5.38, 7.64, 4.25, 7.37
     - 8, 7, 9, 10, 10, 11, 8, 8, 8, 6
   * - ff
     - 0.04, 6.02, 0.06, 0.08, 0.08, 0.09, 0.08, 0.17, 5.93, 0.15
     - 15, 14, 15, 15, 15, 15, 15, 15, 14, 15

At tt and ff, 8 of 10 seeds hold every comparator within 3 mV, and seeds 2 and 9 each have one or
two comparators between 3 and 9 mV. The probe reports such a comparator at about 6 mV, the middle of
its interval, so these runs do not tell whether it meets the 4 mV limit. At ss every seed keeps 4 to
9 comparators between 3 and 10 mV, with either sign and at inner and outer thresholds alike, so
the error at ss is not a gain ratio. Two causes were ruled out on seed 1 at ss: a breakpoint window
extended to 5 ns after the clock edge gave 9.49 mV against 9.53 mV, and every change of a comparator's
output latch in that run came within 1.74 ns of the latch edge during the search (1.60 ns in
conversion), well before p2 rises 2.7 ns after it. The same deck rerun with the nodes of comparator 12 (9.5 mV) saved showed the cause: under
CAL the adder output of ss seed 1 still carried a differential of 4.3, 7.9 and 5.1 mV at the
decisions of the search's first bit (0.8 to 1.0 us), which fell under 0.1 mV only at 1.5 us. At tt
and ff it was under 0.25 mV from 0.8 us on. The comparators near balance took their most
significant bit from that input, and the later bits cannot undo it. The differential rose again
after 0.7 us, when the preamplifiers' bias starts, and the adder's CAL short (an nfet_01v8_lvt of
1 um and a pfet_01v8 of 2 um on each output) is weak at ss -40 C. The row stays unmet after this
third attempt. A stronger CAL short or a later start of the search, and a probe whose levels
resolve the limit itself (a decision at 0 and at plus or minus 4 mV before the finer ones), are
the next steps.

Attempt 4
---------

Cause: the differential that the search saw at ss came from the preamplifiers' bias start. While
vtail rises (0.75 to 0.9 us at ss) the fifteen signal pairs draw their gate charge from yp and yn,
about 0.4 uA a side at 0.9 us, and the CAL short of each output is a lone nfet_01v8_lvt of 1 um near
its threshold at VCM (about 40 kohm, 32 and 48 kohm with the mismatch of seed 1). The two nearly
equal currents through unequal resistances gave 8.3, 6.1 and 3.2 mV at the three votes of the most
significant bit of seed 1. The failure note "Adder output not settled when the search starts at
ss" gives the currents and voltages.

Design: the two pfet_01v8 of the CAL short, which pass almost nothing at VCM at ss, are replaced by
two nfet_01v8_lvt of 3 um (two fingers) between yp and yn, one each way, gated by cal. The nfets of
1 um from each output to VCM still set the common mode. The differential short carries no
common-mode current, so the bias start no longer reaches yp - yn through the mismatch of the two
shorts to VCM. The widths are capped by the adder gain: the new junctions lower g by 0.083% at tt
(0.087% at ss, 0.077% at ff) in an ac analysis of the adder with its comparator load lumped to the g
of 0.1767 measured in the cal bench at tt, and 4 um would lower it by 0.12%. The adder keeps its
device count, so each seed draws the same comparator mismatch as in attempt 3. The gain that the
cal bench writes to offsets.txt is the straight-line slope of the ladder's thresholds, which the
adder does not move. At the votes of the most significant bit yp - yn is now 0.17, 0.08 and 0.02 mV
at seed 1, -0.41, -0.23 and -0.08 mV at seed 2, 0.54, 0.17 and 0.05 mV at seed 3 and -0.38, -0.10
and 0.01 mV at seed 4.

Runs, all on commit e353bd6:

- ss, seeds 1 to 4: ``signoff sim signoff/gemsig.toml cal --corner ss --samples 4 -j 3``.
- ss seeds 5 to 10, tt and ff seeds 2 and 9. ``--seed`` draws other samples (90001 upwards), so a
  single seed needs ``--samples`` up to it, and that many whole runs did not fit the time. The cal
  deck that ``signoff sim signoff/gemsig.toml cal --corner CORNER --samples 2 --at cycles=N`` wrote
  was run by hand with ``.option seed`` set to the seed and the stop time of a whole run, and its
  offsets were read by the bench's own ``measure``. At ss seed 1 this gave the same offsets.txt as
  the run of signoff, line for line.
- ss, seeds 1 and 3, with reset release, gain step and hold five cycles later in the deck, as a
  stand-in for a later start of the search in gemsig_ctrl.

.. list-table:: Worst offset after trim, mV, and comparators within the probe's 3 mV
   :header-rows: 1

   * - Corner and seed
     - Attempt 3
     - Attempt 4
   * - ss 1
     - 9.53, 8 of 15
     - 5.95, 10 of 15
   * - ss 2
     - 7.59, 7 of 15
     - 4.80, 9 of 15
   * - ss 3
     - 6.36, 9 of 15
     - 8.85, 9 of 15
   * - ss 4
     - 5.97, 10 of 15
     - 5.40, 8 of 15
   * - ss 5
     - 5.79, 10 of 15
     - 4.47, 11 of 15
   * - ss 6
     - 5.82, 11 of 15
     - 5.70, 12 of 15
   * - ss 7
     - 5.38, 8 of 15
     - 5.14, 8 of 15
   * - ss 8
     - 7.64, 8 of 15
     - 5.29, 11 of 15
   * - ss 9
     - 4.25, 8 of 15
     - 6.45, 7 of 15
   * - ss 10
     - 7.37, 6 of 15
     - 5.84, 9 of 15
   * - tt 2
     - 6.09, 14 of 15
     - 0.15, 15 of 15
   * - tt 9
     - 6.31, 13 of 15
     - 0.17, 15 of 15
   * - ff 2
     - 6.02, 14 of 15
     - 0.08, 15 of 15
   * - ff 9
     - 5.93, 14 of 15
     - 0.06, 15 of 15

The search five cycles later chose the same codes at ss seeds 1 and 3 except one comparator (one
step), and gave 5.94 and 9.12 mV. The start of the search is therefore not what remains at ss, and
a later start would cost five cycles of every cal and modulator run (about 35 CPU seconds of a cal
run and 72 of a modulator run at ss) for nothing.

Result: tt and ff now hold every comparator within the probe's 3 mV at the seeds that missed in
attempt 3, and the row is still unmet at ss, where the worst comparator of the ten seeds lies
between 4.47 and 8.85 mV (4.25 and 9.53 mV in attempt 3). What remains at ss depends on the
threshold. At seven of the ten seeds the comparators of the four most negative thresholds were all
placed 3.1 to 6.5 mV high (three of the four at an eighth), while the centre comparator was within
1.5 mV at every seed. Because a
later start of the search gives the same codes, the error lies between the calibration condition
(VCM under CAL) and the probe's condition (each comparator at its own threshold in conversion). The
sampling of the threshold nodes was examined first. An operating point of the sampling switch (nfet_01v8_lvt, 4 um by 0.15 um, gate at
1.71 V, ss -40 C) gives 0.70 kohm at a tap of 0.75 V, 4.9 kohm at 0.90 V and 44 kohm at 0.98 V.
The first 40 cycles of ss seed 1, rerun with the threshold nodes of comparators 0, 3 and 14 saved,
show that this does not account for the error. At the end of p2, 1.4 us after CAL fell, the node on
the high tap of comparator 0 (0.980 V) was 0.21 mV under its tap and still closing, and the node on
the low tap 0.03 mV over it. The taps themselves move by about 10 mV in common mode between p1 and
p2, and the thresholds that they form by under 0.5 mV. The gain ratio of the two pairs at ss and
the comparators' decision at their own thresholds are the next things to examine. Seeds 1, 3 to 8
and 10 were not run at tt and ff on this design.

After the runs above, the probe's levels moved to whole steps of 4 mV from the threshold, so that at
tt and ff the limit is an edge of its bins (doc/failures/probe_bins.md). With that probe, the cal
bench in a fresh-clone ``bash .ci/run`` of commit e2baee2 gave:

.. list-table:: Worst offset after trim of each seed, mV, and comparators within 4 mV
   :header-rows: 1

   * - Corner
     - Worst offset, seeds 1 to 10
     - Comparators within 4 mV, seeds 1 to 10
   * - tt
     - 2.15, 2.15, 5.61, 2.21, 2.22, 2.15, 2.22, 2.19, 2.13, 2.19
     - 15, 15, 14, 15, 15, 15, 15, 15, 15, 15
   * - ss
     - 3.05, 3.33, out of reach, 2.33, 4.54, 2.94, 3.61, 2.81, 3.22, 3.52
     - 15, 15, 14, 15, 14, 15, 15, 15, 15, 15
   * - ff
     - 2.05, 2.08, 2.09, 2.08, 2.10, 2.07, 2.09, 2.12, 2.05, 2.10
     - 15 at every seed

Every seed at ff and nine at tt hold all fifteen comparators within 4 mV. Three comparators miss:
comparator 0 of tt seed 3 lies between -7.6 and -3.6 mV, comparator 13 of ss seed 5 between 1.9
and 7.2 mV, and comparator 0 of ss seed 3 below -6.7 mV, beyond the probe's reach, so that run
prints no figure. At ss the probe's levels landed up to 8 mV from their targets
(doc/failures/probe_levels_ss.md), so the ss figures are midpoints of brackets up to 13 mV wide,
and the row cannot be judged there until the levels are placed at the adder output.


Probe repair after attempt 4
----------------------------

This is a repair of the bench, not a fifth attempt on the circuit, which is that of attempt 4. A
bench servo now places each probe level at the adder output, each decision is judged against the
adder output that the comparator saw 1 ns before its latch edge, and the levels sit at the
threshold, then 4 mV and then 2 or 6 mV off it, so the bins are 2 mV wide and both the 4 mV limit and
the 2 mV stretch limit are bin edges (doc/failures/probe_levels_ss.md). A figure is the middle of its
bin, so 1, 3 and 5 mV stand for the bins from 0 to 2, 2 to 4 and 4 to 6 mV. The fresh-clone
``bash .ci/run`` of commit 86596ed gave:

.. list-table:: Worst offset after trim of each seed, mV, and the largest level error of the run
   :header-rows: 1

   * - Corner
     - Worst offset, seeds 1 to 10
     - Largest level error
   * - tt
     - 1.03, 1.08, 4.98, 3.02, 1.03, 2.99, 1.05, 3.02, 2.98, 1.04
     - 0.07 mV
   * - ss
     - 1.21, 3.02, out of reach, 3.18, no figure, 2.97, 3.11, 3.06, 2.91, no figure
     - 0.86 mV
   * - ff
     - 1.01, 3.02, 3.01, 3.01, 3.01, 1.02, 1.05, 3.01, 3.01, 1.05
     - 0.04 mV

Comparator 0 of tt seed 3 lies between 4 and 6 mV, and comparator 0 of ss seed 3 more than 5.8 mV
below its threshold (the lowest level that the probe reached), out of its reach. ss seeds 5 and 10 gave no figure in that run because
the model's adder block run refused their weights (doc/failures/adder_weight_frequency.md), not
because of the probe. Every other seed holds all fifteen comparators within 4 mV, and ten seeds (tt
1, 2, 5, 7 and 10, ss 1, ff 1, 6, 7 and 10) hold them within 2 mV. At ss a bin edge can sit up to 0.86 mV from
its nominal place, because the levels land that far from their targets there.

The fresh-clone run of commit 89066ba, with the adder's block run mended, gave the same figure at
every seed that the run above measured, and 2.98 mV at ss seed 5 and 1.16 mV at ss seed 10, so 28
of the 30 draws hold all fifteen comparators within 4 mV.
