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
