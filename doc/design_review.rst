Design review
=============

The plan was reviewed before any circuit was designed. The review worked concrete cases through the
plan by hand calculation, with no circuit simulation, and each finding below changed the plan where a
fix is given. No limit of the specification was eased. The last column names the bench or run that
now covers the finding. Where that bench is not built yet, the item is listed in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 32 20

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Five trim bits reach 15.5 steps each way, so a reach of 30 mV with steps of at most 2 mV leaves
       every step between 1.935 mV and 2.0 mV. A capacitive StrongARM trim scales with I_D/g_m of the
       input pair, which is about 1.5 times larger at ff 85 C than at ss -40 C, so a 2.0 mV step at
       ff is 1.3 mV at ss (a 20 mV reach).
     - serious
     - Levels sit at (c - 15.5) steps. The bank is sized for 30 mV of reach at ss -40 C, which
       protects the offset row, and trim_step stays pending with its worst figure while recorded
       attempts narrow the spread. A sixth bit was refused because the search is fixed at five bits.
     - trim bench (trim_range, trim_step)
   * - R2
     - The offset rows could be read at the modulator input, where 4 mV is 0.94 mV at the
       comparators.
     - serious
     - Offsets are judged at the quantizer input, the adder output, where the comparators compare.
       The cal bench also prints them divided by g, at the modulator input.
     - cal bench (offset, offset_untrimmed)
   * - R3
     - A search that decides each bit on the sign leaves the residual anywhere within one step, up
       to the 4 mV limit with a 3 mV step at ff.
     - serious
     - A half-step capacitor, switched by CAL, shifts every comparator during the search, which then
       ends on the nearest code.
     - cal bench (offset)
   * - R4
     - OTA1 was to be checked in p2 only. In p1 its feedback factor is about 0.89 into 1.27 pF,
       against 0.47 into 0.9 pF in p2, so crossover is 1.34 times higher and 60 degrees in p2 is
       about 52 degrees in p1.
     - serious
     - The loop of each integrator is broken at its sum and fb ports in p1 and in p2 with its real
       load, and the worse phase is reported.
     - ota bench (ota1_pm, ota2_pm)
   * - R5
     - With the adder's bottom plates opened on p1's fall, about 0.2 pF holds the adder output when
       the comparators fire. At +0.5 FS at ss a net kick of about 8 fC moves it by 39 mV, more
       than one step.
     - serious
     - The bottom plates stay on u, x1 and x2 until p2 rises (phase pa of clkgen), so the kick
       lands on about 2.15 pF.
     - modulator bench (tracking, agreement)
   * - R6
     - Calibration at VCM cannot see a gain difference between the signal and threshold pairs,
       which moves the outer thresholds. Undecoupled taps drop under kickback.
     - serious
     - Each tap is decoupled by about 150 fF of MIM, the input pairs are nfet_01v8_lvt at an
       overdrive of at least 0.35 V at ss -40 C, and the trim bench reports the trip error at the
       outermost threshold after a trim at VCM.
     - trim bench (outer_error_mv, printed)
   * - R7
     - CAL falls and cal_done rises on one edge, so the first word is still a calibration decision.
       In a 128-cycle mean at -0.5 FS it shifts the result by 1.12% FS.
     - serious
     - cal_done and dout are released one edge after CAL falls, and the 128-cycle window starts 16
       cycles after cal_done.
     - logic bench, modulator bench
   * - R8
     - At the plan's run times CI needs about 240 CPU minutes, and a whole-modulator run could take
       4 to 23 CPU minutes.
     - serious
     - A 20-cycle run of the whole circuit at ss was timed before the modulator bench was written,
       and faults are aimed at short decks except the one that moves the model.
     - doc/cpu_time.rst, CI time in each closing note
   * - R9
     - Without mismatch a comparator can see exactly zero and resolve late, into p2d, with its DAC
       bit at mid-rail.
     - minor
     - Trim levels sit at odd half steps, and each dac_unit switches its references
       break-before-make from both latch outputs, so an unresolved latch enables neither reference.
     - modulator bench

Review of the first cut and of the revised quantizer
----------------------------------------------------

The first cut's figures were read, and the quantizer was revised. The revised plan was then reviewed
by hand calculation from the specification and the plan, with no circuit simulation. Each finding
below changed the plan where a fix is given.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 32 20

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R10
     - After a trim at VCM the outer comparators of the array kept 14 to 25 mV (7 to 8% of their
       threshold) against about 1 mV at the centre, because the other fourteen comparators kick the
       shared adder node and taps while one decides near its threshold (measured, cal bench, 10
       seeds at tt, ss and ff).
     - serious
     - A static, cascoded differential-difference preamplifier is placed ahead of each StrongARM
       latch, with the threshold pair alike and at the same common mode as the signal pair. The
       cal bench drives the quantizer through the real adder cell.
     - cal bench (offset)
   * - R11
     - A trim on the StrongARM's integration nodes follows I_D/g_m, so the step ran from 2.12 mV
       at ss -40 C to 3.44 mV at ff 85 C (measured, trim bench).
     - serious
     - The trim acts on the sampled threshold nodes, so the step is 4·C_u·V_t/C_node, a ratio of
       MIM capacitors and reference resistors.
     - trim bench (trim_range, trim_step)
   * - R12
     - The step formula was a factor of 4 off and a half-unit search capacitor gave a quarter step,
       which leaves up to three quarters of a step after the search.
     - serious
     - Formula corrected. The search shift is one whole unit a side moving by V_t, half a step.
     - trim bench (residual after a search at 0, ±1/4 and ±1/2 step)
   * - R13
     - Fifteen switching banks draw about 1 µA from the trim levels, a 5% droop through the main
       ladder that follows the R and MIM corners, so the array's reach falls to about 29 mV.
     - serious
     - V_t+, V_t- and their midpoint come from their own decoupled divider at about 0.5 mA.
     - trim bench, with the trim levels loaded as fifteen banks load them
   * - R14
     - The preamplifier output swings by about 0.47 V a side between p2 and the trip point at the
       outermost comparator, which couples about 1 mV a side onto the floating threshold node
       through C_gd, invisible to a calibration at VCM.
     - serious
     - Both input pairs are cascoded.
     - trim bench (outer trip error under normal clocking), cal bench
   * - R15
     - The residual-offset budget was added up wrongly and left out the systematic gain ratio,
       about 4.8 mV in all.
     - serious
     - Reallocated: half a step 1.0 mV, systematic ratio 0.15% (0.3 mV), random ratio σ 0.3%
       (about 1.35 mV, worst of 20), sampling and coupling 0.5 mV, 3.15 mV in all. Fitted to the cal
       bench's draws, the random ratio is σ 0.76% to 1.01%, three times its share, and the total
       5.4 to 6.1 mV (doc/failures/random_gain_ratio.md). The offset row stays pending.
     - cal bench (offset), datasheet budget table (benches/offset_budget.py)
   * - R16
     - The CPU budget had no basis. 12 minutes for 175 cycles is 4.1 s a cycle against the 6.6 s
       measured, before the revision adds devices, and the first cut's CI took 82 minutes.
     - serious
     - A 20-cycle run at ss is timed before and after the comparator change, the modulator run is
       held to 20 CPU minutes, the cal run to 4, and CI to 45 minutes on 8 cores. Unmet after
       four recorded attempts, which the analysis shows out of reach for the planned quantizer.
     - doc/cpu_time.rst, doc/attempts/cpu_budget.rst, CI time in each closing note
   * - R17
     - The preamplifier inputs add about 0.7 pF to C_p, so g falls to about 0.18 and the
       quantizer's gain to 0.77 with the ladder unchanged, about 2 dB of SQNR.
     - minor
     - The ladder's tap spacing follows the g measured on the schematic at tt.
     - modulator bench (tracking)
   * - R18
     - An overdrive of 0.35 V leaves the tail node near 0 V at ss -40 C, where the lvt threshold
       is near 0.54 V.
     - minor
     - Overdrive 0.2 to 0.25 V with current-source loads. The comparators' common mode may sit
       above VCM, with the adder's top-plate reset and the taps' centre equal.
     - trim and cal benches at ss -40 C
   * - R19
     - The latch fires 1.2 ns after p1 falls and the adder's top plates are reset when p2 rises,
       so a decision has 2.3 ns, and the first cut's slowest took 4.06 ns at ss -40 C.
     - serious
     - The latch resolves before p2 rises at ss -40 C, or the top-plate reset moves to p2d.
     - trim bench (decision time at ss -40 C), modulator bench at ss
   * - R20
     - The model's block runs, if each took an AC run and a short transient of each integrator,
       would cost 1 to 2 CPU minutes each, 12 to 24 minutes of CI over 39 cal and modulator runs.
     - serious
     - One deck per integrator, an operating point and an AC sweep of its loop in p2, with no
       transient. The block runs and the model cost at most 1 CPU minute in each run, and CI is
       held to 100 minutes on a fresh clone.
     - doc/cpu_time.rst (model block runs), CI time in the closing note
   * - R21
     - A logic bench whose comparators have a fixed residual offset and no trim input gives the same
       decision at every trial code, so a search with its bit order swapped still passes.
     - serious
     - The model's comparators carry an untrimmed offset and a trim code, move half a step under
       CAL, and see the adder output and thresholds at VCM while CAL is high. The logic bench draws
       offsets across 30 mV each way, some within a quarter step of a code boundary, and checks
       each final code against the nearest.
     - logic bench (logic_bench), fault sar_bit_order
   * - R22
     - The whole-circuit run simulated integ1 on its drawn leaves, which carry no estimated wire
       loads, and not extracted, so tracking, power and agreement were shown on a circuit with
       neither.
     - serious
     - The modulator bench simulates integ1 on the leaves with their estimated wire loads. One
       ``make sch`` run with the extracted integ1 at ss and +0.5 FS, outside CI, is recorded.
     - modulator bench; ``make sch INTEG1=extracted`` at ss and +0.5 FS on commit e91069a tracked
       within 0.49 %FS (0.20 %FS with wire loads), recorded in the datasheet; signoff/pending keeps
       the CI bench's schematic integ1
   * - R23
     - A slip in the DAC unit's size is written once and scales all sixteen units alike, which only
       scales the first integrator's gain, so the model's SNDR hardly moves.
     - serious
     - The model reads the adder's three branch weights from a short run of the adder cell, and the
       circuit fault that must move the model draws the adder's x1 branch at 500 fF a side.
     - model bench (sndr_at_limits), fault adder_x1_branch
   * - R24
     - The probe's levels were placed with one gain measured at one step and landed up to 8 mV
       from their targets at ss, and its 4 mV bins could not tell the 2 mV stretch limit.
     - serious
     - Each decision is judged against the adder output that the comparator saw 1 ns before its
       latch edge, and a servo in the bench places every level at the adder output. Levels at the
       threshold, then 4 mV and then 2 or 6 mV off it, give bins of 2 mV, with both limits as bin
       edges. A comparator beyond 6 mV gives no figure and fails.
     - cal bench (offset, offset_stretch, probe_level_error_mv), tests/test_cal.py
   * - R25
     - signoff/integ1.toml defined its own corners and settling row, so nothing locked them.
     - serious
     - signoff/integ1.toml includes an unchanged copy of the locked integ1 limits.
     - ``signoff lock`` and every ``signoff run`` of signoff/integ1.toml

Findings from simulation
------------------------

The faults below were found by simulation after the reviews, in circuits or benches that followed
the plan. Each has a failure note under doc/failures with its cause and fix.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 32 20

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - F1
     - Under CAL the taps reached VCM only through the string, so the thirty threshold nodes (about
       45 pF) sat at 0.2 to 0.86 V during the search, against 0.9 V on the signal pair.
     - serious
     - Each tap is held on VCM by its own nfet_01v8_lvt while CAL is high.
     - cal bench (offset), threshold_common_mode.md
   * - F2
     - ngspice crossed a StrongARM decision of the array in four or five steps of about 150 ps, and
       a near-balanced comparator decided by the step.
     - serious
     - The cal bench holds the step under 0.2 ns across the decisions. The modulator bench does not,
       because it would cost 15%, and is listed in signoff/pending.
     - cal bench, array_decision_time_step.md
   * - F3
     - At ss -40 C the adder output under CAL carried 4 to 8 mV during the search's first bit, from
       the preamplifiers' bias start through two mismatched CAL shorts near their threshold.
     - serious
     - The adder's outputs are shorted to each other under CAL, which carries no common-mode
       current.
     - cal bench at ss, cal_short_ss.md
   * - F4
     - The offset probe's bins had an edge at 3 mV, so the 4 mV limit lay inside a bin and an
       offset of 3.1 mV failed the row.
     - serious
     - The probe's levels sit at whole steps of 4 mV, so the limit is a bin edge.
     - tests/test_cal.py, probe_bins.md
   * - F5
     - With equal switches the larger trim bits did not return to the midpoint within p2 at ss.
     - serious
     - The switches of bit k are 0.42 um times 2^k wide.
     - trim bench (trim_step), trim_bank_return.md
   * - F6
     - The budget of 20 CPU minutes a modulator run is less than half of what the first cut cost on
       this machine, and the device and option levers give at most a tenth.
     - serious
     - None found within the planned quantizer. The CI budget became 100 minutes with the model
       (R20), and the fresh-clone run of commit 86596ed took 91 minutes.
     - doc/attempts/cpu_budget.rst, doc/cpu_time.rst
   * - F7
     - At ss and -40 C the adder's u and x2 branches turned the ratio of a 1 MHz weight run by up to
       34 mrad, a time constant of about 5 ns in the u branch, so the model's block run refused
       two draws and read the u weight 0.14% low.
     - minor
     - The weight runs are at 100 kHz. The u branch's switch resistance that the time constant
       points to is larger than the input switches' 1 kohm target and has not been looked into.
     - cal and model benches at ss, adder_weight_frequency.md
   * - F8
     - Fitted to the cal bench's 30 draws, the random error that grows with the threshold (the
       preamplifier's signal-to-threshold gain ratio, and any sampling error that follows the tap) is
       σ 0.76% to 1.01%, against the 0.3% of R15, so the outer comparators reach 3 to 5 mV after a
       trim at VCM.
     - serious
     - None made. A further attempt must first measure the ratio of one comparator over mismatch
       seeds at its outermost threshold, then size the pairs and their tail mirrors for it.
     - cal bench (offset, pending), datasheet budget table, random_gain_ratio.md
