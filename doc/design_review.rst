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
