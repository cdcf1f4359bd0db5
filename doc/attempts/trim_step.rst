Attempts on trim_step
=====================

The trim_step row asks for no step above 2 mV between adjacent trim codes at the quantizer input,
at every corner and temperature, while trim_range asks for a reach of 30 mV on each side. Five bits
give 15.5 steps each way, so both hold only if every step lies between 1.935 mV and 2.0 mV. The
step of a capacitive StrongARM trim follows I_D/g_m of the input pair, which grows from ss -40 C to
ff 85 C.

Attempt 1
---------

Design: cmp_unit with its binary MOS-capacitor bank behind a 58 fF series capacitor on each
integration node, 40 fF on each node, sized for a 30 mV reach at ss -40 C.

Run: `signoff sim signoff/gemsig.toml trim --corner C --at temp=T` for C in tt, ss, ff and T in
-40, 27, 85 (nine runs).

Result: reach 30.50 mV at ss -40 C (met everywhere, 49.74 mV at ff 85 C), largest step 2.12 mV at
ss -40 C and 3.44 mV at ff 85 C (unmet at every corner). The spread of the step from ss -40 C to ff
85 C is a factor of 1.62, against the 1.034 that both rows together allow.

Attempt 2
---------

Design: the trim moves the sampled threshold nodes instead of the StrongARM. Each threshold node
holds 124 fixed and 31 binary trim units of a 2 um cap_mim_m3_1 (about 9.3 fF each), plus one
half-step unit. In p2 every unit's bottom plate sits at the trim midpoint; in p1 it moves by
V_t = 80 mV up or down according to its bit, on two rails that the ladder cell switches for all
fifteen comparators. V_t is two units of a 25-unit res_high_po divider across the references
(about 0.39 mA), so the step is a ratio of MIM units times a ratio of resistors. The fixed part of
the node is drawn from the same unit as the bank, because a large plate and a small unit do not
keep their ratio across the cap corners (see the design failure note on the trim step at ss).

Run: ``signoff sim signoff/gemsig.toml trim --corner C --at temp=T --out build/cmp-runs/C_T`` for C
in tt, ss, ff and T in -40, 27, 85 (nine runs, with the 90-unit ladder of the commit that adds this
record), with the trim levels loaded by fourteen more banks on the bench.

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature
     - range_mv
     - step_mv (largest)
     - smallest step, mV
     - CPU, s
   * - tt
     - -40, 27, 85 C
     - 30.40, 30.41, 30.42
     - 1.971, 1.975, 1.983
     - 1.951, 1.952, 1.936
     - 79, 81, 93
   * - ss
     - -40, 27, 85 C
     - 30.31, 30.40, 30.34
     - 2.075, 2.056, 2.037
     - 1.857, 1.869, 1.868
     - 80, 83, 90
   * - ff
     - -40, 27, 85 C
     - 30.14, 30.16, 30.19
     - 1.951, 1.951, 1.959
     - 1.936, 1.936, 1.938
     - 86, 97, 86

Result: trim_range is met at every corner and temperature. trim_step is met at tt and ff and
missed at ss by up to 0.075 mV. The mean step lies between 1.944 and 1.963 mV everywhere, so the
ratio design holds across the corners; at ss two steps stand out (code 0 to 1 about 0.1 mV high,
the MSB transition about 0.1 mV low) and the measured half step is 0.89 to 0.94 mV instead of about
0.97 mV. The cause of this ss-only differential error is not yet found. Earlier versions of the
same design (changing codes in p2, and with a faster latch) showed similar single-step outliers at
ss that moved between runs at reltol 2e-5 and 1e-5, so part of it may be numerical.

Attempt 3
---------

Design: the bank of attempt 2 with two changes in cmp_unit. Each pair of trim switches is driven by
the bit itself and by one local inverter, where attempt 2 buffered the bit through two inverters, so
a comparator has 69 MOS instead of 79 and the quantizer 150 fewer. The four switches of bit k are
0.42 um times 2^k wide instead of 0.42 um for every bit. The ladder is unchanged.

Cause of the ss error: the trim bench now also reads gp - gn 1 ns before each decision and prints
the steps of that difference (node_step_mv and node_step_min_mv), which separates the bank from the
comparator. In attempt 2 at ss -40 C the threshold nodes showed the same pattern as the trip points
(1.862 mV from code 15 to 16, 1.938 mV at the carries into bit 3), while the movement of the bank
in p1 was 1.977 mV at every code. The error was in the level that the nodes sample in p2. The
threshold switch conducts while the bank units return to the trim midpoint, the node does not settle
within one p2 at ss, and every bit returned through a 0.42 um switch, so the charge lost grew with
the square of a bit's weight. With the switch width in proportion to the weight every node step at
ss -40 C lies between 1.960 and 1.963 mV. What is left is a uniform loss of 0.8% (1.961 mV against
the bank's 1.977 mV), which lowers every step alike. Removing the second inverter alone changed no
figure (largest step 2.074 mV against 2.075 mV at ss -40 C).

Three faults of the bench made up the rest:

- The trip point of code 0 was taken over its acquisition window as well, whose first decisions
  were made while the nodes settled after the jump from code 15 and the switch-on of the half step
  (0.25 mV away in the first cycle). This gave the high step from code 0 to 1 in the ss runs. Each
  trip point is now taken from the last window of its run.
- Code windows started at 0.375 mV and ended on 12 uV moves, so a step was known within about
  24 uV. They now start at 0.1875 mV. The window after an acquisition keeps 0.375 mV, because with
  0.1875 mV code 0 was not bracketed at ss -40 C.
- At trtol 25 the latch decided a difference of up to 0.5 mV at its input wrongly for whole runs of
  cycles, so the trip point moved by 0.17 mV against the nodes once in a run, giving 2.147 to
  2.149 mV at ff 85 C with high R and C. The 2.152 mV of attempt 2 there has the same size and is
  taken to be the same fault (the circuit of attempt 2 was not rerun at trtol 7). At reltol 1e-5 (trtol 25) and at trtol 7 (reltol 1e-4)
  the largest step there is 1.980 and 1.981 mV. The deck runs at trtol 7, as the cal and modulator
  benches do.

.. list-table:: ss -40 C, one change at a time
   :header-rows: 1

   * - Circuit and bench
     - step_mv (largest)
     - smallest step, mV
     - half_step_mv
   * - attempt 2
     - 2.075
     - 1.857
     - 0.929
   * - one inverter a bit
     - 2.074
     - 1.857
     - 0.929
   * - and switches by weight
     - 2.017
     - 1.927
     - 0.979
   * - and the bench above (trailing windows, finer bisection, trtol 7)
     - 1.970
     - 1.941
     - 0.985

Run: ``signoff sim signoff/gemsig.toml trim --corner C --at temp=T --out build/trimbank/g_C_T`` for C
in tt, ss, ff and T in -40, 27, 85, and ``signoff sim benches/crossed.toml trim --corner ff_highrc
--at temp=85``, on the circuit and deck of the commit that adds this record. CPU is the user time of
each run with two other runs beside it.

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature
     - range_mv
     - step_mv (largest)
     - smallest step, mV
     - node_step_mv
     - smallest node step, mV
     - CPU, s
   * - tt
     - -40, 27, 85 C
     - 30.40, 30.42, 30.43
     - 1.968, 1.969, 1.969
     - 1.956, 1.956, 1.958
     - 1.963, 1.963, 1.963
     - 1.962, 1.962, 1.962
     - 124, 114, 121
   * - ss
     - -40, 27, 85 C
     - 30.39, 30.44, 30.45
     - 1.970, 1.971, 1.972
     - 1.941, 1.947, 1.946
     - 1.963, 1.966, 1.966
     - 1.961, 1.964, 1.963
     - 130, 113, 122
   * - ff
     - -40, 27, 85 C
     - 30.13, 30.16, 30.18
     - 1.946, 1.952, 1.952
     - 1.939, 1.944, 1.944
     - 1.945, 1.946, 1.946
     - 1.945, 1.946, 1.946
     - 127, 124, 120
   * - ff, 1.89 V, high R and C
     - 85 C
     - 30.62
     - 1.981
     - 1.969
     - 1.976
     - 1.975
     - 117

Result: trim_step and trim_range are met at all nine points and at the crossing, with a largest
step of 1.981 mV and a smallest reach of 30.13 mV (ff -40 C). The other five crossings of
``make crossed`` (ss_hv -40 C, ff_lv 85 C, ss_lowrc -40 and 85 C, ff_highrc -40 C), run the same way,
gave largest steps of 1.947 to 1.980 mV and reaches of 30.07 to 30.62 mV, the smallest step 1.935 mV
at ss_lowrc -40 C. Rerun after the ladder gained its taps-on-VCM switches (commit 30a5034), the six
crossings gave largest steps of 1.947 to 1.987 mV (doc/crossed_corners.rst). The nodes step evenly within
0.003 mV at each point. The trip points still scatter by up to about 0.02 mV around the node step
at ss, in a pattern that repeats every three codes, and the same at reltol 1e-5. In the first cycle
after each code change the nodes at ss sit 0.017 mV away from their settled level (the 0.8% loss
above, settling within about one cycle), and the first decision of a window is made at the expected
trip point, so it can fall on the wrong side and widen the bracket. Leaving that cycle out of the
trip finder left some codes without a bracket, because the bisection starts from it; a settling
cycle ahead of each window would remove the scatter, at 14% more run time, and was not tried. The margins are small on both
sides (0.02 mV under the step limit at the crossing, 0.03 mV at ss, and 0.13 mV over the reach at
ff -40 C), because the node step still follows the corners by 1.6% (1.945 mV at ff -40 C against
1.976 mV at the crossing). trtol 7 costs about 30 s a run, so the deck takes 113 to 130 CPU seconds,
over the 2 minutes of a short deck at six of the nine points.

The cal bench was run once at tt without mismatch on this comparator and once on that of attempt 2
(``signoff sim signoff/gemsig.toml cal --corner tt --samples 0``). Both calibrations of the array
ended with codes from 11 to 20 and up to 12 mV after trim (12.16 mV with attempt 2), the fault of the
array that the offset row records. With this comparator the trip point of comparator 4 lay beyond
the probe's reach, so that run gave no figure. The wider switches also put their junctions on the
shared trim rails, which the trim bench's lumped banks of the other fourteen comparators leave out.
With 0.5 pF more on each rail, a hand estimate of those junctions and of the channels of the
switches that are on, the bench gave 1.971 mV and 30.36 mV at ss -40 C and 1.946 mV and 30.13 mV at
ff -40 C (largest step and reach), so the deck keeps its lumped banks.
The modulator bench was run only as the 20-cycle profile.
