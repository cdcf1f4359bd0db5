# GEMSIG datasheet

GEMSIG is a discrete-time second-order sigma-delta modulator with a 16-level quantizer, for a 200 kHz band sampled at 10 MS/s (OSR 25) in SKY130. Two delaying integrators are followed by a passive switched-capacitor adder that presents y = u + 2 x1 + x2 to the quantizer, so the noise transfer function is (1 - z^-1)^2 and the signal transfer function is one. The integrators carry only shaped quantization error, which keeps their swing within about one quantizer step.

The fifteen comparators compare the adder output with fifteen tap pairs of a resistor ladder. Their thermometer code drives the sixteen units of the first integrator's DAC directly, and gemsig_ctrl registers it as a 4-bit word. Because the adder scales the quantizer range by g = C_in/(4 C_in + C_p), one quantizer step is about 22 mV at the comparators (g is 0.176 at tt with the preamplifiers loading the adder), so each comparator carries a 5-bit capacitive trim that gemsig_ctrl sets at reset.

```
  VINP,VINN --+------------------------------------------------------------+ u
              |                                                            v
              +--> integ1 (16 units, OTA1) --x1--+--> integ2 (OTA2) --x2--> adder (1, 2, 1) --y--> quantizer
                        ^                        +-----------x1----------->                       (ladder, 15 cmp_unit)
                        |                                                                            |
                        +------------------------- CMP[14:0], thermometer <--------------------------+
                                                          |                             ^
                                                          v                             | CAL, TRIM[74:0]
                                                     gemsig_ctrl -----------------------+--> DOUT[3:0], CAL_DONE
  CLK --> clkgen --> p1, p1d, p2, p2d, pa, lat          IBIAS --> bias --> OTA1, OTA2
```

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.71 V to 1.89 V | analog and clock supply |
| VINP, VINN | input | VCM +- 0.25 V at -6 dBFS | differential input, full scale 1 V peak differential |
| VREFP, VREFN | input | 1.4 V, 0.4 V | DAC and ladder references |
| VCM | input | 0.9 V | common mode of the input, both OTAs and the adder |
| IBIAS | input | 10 uA into the block | bias current |
| CLK | input | 10 MHz, 0 to VDD | conversion clock, 50% duty |
| CAL | input | digital | calibration mode, from gemsig_ctrl |
| TRIM0 to TRIM74 | input | digital | five trim bits per comparator, MSB at 5k+4 |
| CMP0 to CMP14 | output | digital | comparator latches, thermometer code, CMP0 on the lowest threshold |

The SPICE level spice/gemsig.spice has these ports in this order. gemsig_ctrl (rtl/gemsig_ctrl.sv) has clk, rst_n and cmp[14:0] in, and trim[74:0], cal, cal_done and dout[3:0] out.

## Operating conditions

Every figure below was simulated under these conditions, which the benches apply (benches/conversion.py and the decks).

| Quantity | Condition |
|---|---|
| Supply | 1.71 V to 1.89 V through 0.5 ohm, ramped from 0 V in 200 ns |
| Temperature | -40 C to 85 C |
| Process corners | tt at 1.8 V and 27 C, ss at 1.71 V and -40 C with high R and C, ff at 1.89 V and 85 C with low R and C (the short benches also run each corner at -40, 27 and 85 C) |
| References | VREFP 1.4 V, VREFN 0.4 V and VCM 0.9 V, each through 5 ohm onto 1 nF of decoupling |
| Bias | 10 uA into IBIAS |
| Clock | 10 MHz, 50% duty, 0 to VDD with 0.5 ns edges, through 50 ohm |
| Input | DC about VCM through 50 ohm on each side in the transistor benches, an ideal sine in the model |
| Reset | rst_n of gemsig_ctrl released 0.5 us after the supply starts |

## Clock phases

clkgen derives every phase from CLK. Times are typical.

| Phase | High during | Drives |
|---|---|---|
| p1 | CLK high, 3.5 ns after the previous p2 falls | first integrator top plates to VCM, second integrator sampling |
| p1d | p1 delayed by 1.4 ns | first integrator bottom plates on the input |
| p2 | CLK low, 3.5 ns after p1 falls | charge transfer of both integrators, adder top-plate reset |
| p2d | p2 delayed by 1.3 ns | DAC units to VREFP or VREFN, adder bottom-plate reset |
| pa | from p2d's fall until p2 rises | adder bottom plates on u, x1 and x2 |
| lat | from 1.2 ns after p1 falls until p1 rises | comparators fire on its rise and reset while it is low |

The adder's bottom plates stay on u, x1 and x2 until p2 rises, so the comparators fire into the whole adder capacitance. Each DAC unit enables a reference only when its latch outputs differ, so a comparator that has not resolved connects neither reference.

## Results

Each row is judged by `signoff run` in `make test`. A figure comes from the real-number model with parameters from block runs on transistors (model), from the schematic with its estimated wire loads (schematic), or from the extracted layout of integ1 (extracted). In signoff/gemsig.toml the ota and settle benches simulate the extracted integ1 with every other block as its schematic, and signoff marks those figures schematic. signoff/integ1.toml judges settling on integ1 alone, extracted. The figures with a count come from the bench's own output where signoff judges no figure, because one run gave none. Rows still open, with the reason, are listed in signoff/pending.

<!-- results: generated by doc/results.py -->

Figures from fresh-clone `bash .ci/run` (`make test`) of commit e91069a on 2026-12-21, 5,606 s on 8 cores. The typical column is the worst figure at tt, the corners column the worst over
every corner, temperature, input and mismatch sample that the row names, and the margin is that
worst figure's distance from the limit (negative where the row is unmet). Where some runs of a row
gave no figure, signoff judges none, and the figures of the runs that gave one are shown with their count.

Rows of the specification:

| Configuration | Row | Limit | Unit | Typical | Corners | Margin | From | Status |
|---|---|---|---|---|---|---|---|---|
| gemsig | sndr | at least 64 | dB | 72.23 (10 runs) | 69.53 (29 of 30 runs) | 5.53 (29 of 30 runs) | model | no figure, 1 of 30 runs gave no value, pending |
| gemsig | sndr_stretch | at least 72 | dB | 72.23 (10 runs) | 69.53 (29 of 30 runs) |  | model | stretch, printed from the runs that gave a figure |
| gemsig | offset | at most 4 | mV | 4.978 (10 runs) | 4.978 (29 of 30 runs) | -0.978 (29 of 30 runs) | schematic | no figure, 1 of 30 runs gave no value, pending |
| gemsig | offset_stretch | at most 2 | mV | 4.978 (10 runs) | 4.978 (29 of 30 runs) |  | schematic | stretch, printed from the runs that gave a figure |
| gemsig | offset_untrimmed | printed | mV | 13.83 (10 runs) | 15.79 (29 of 30 runs) |  | schematic | stretch, printed from the runs that gave a figure |
| gemsig | trim_range | at least 30 | mV | 30.41 | 30.13 | 0.134 | schematic | met |
| gemsig | trim_step | at most 2 | mV | 1.969 | 1.982 | 0.0175 | schematic | met |
| gemsig | tracking_tt | at most 1 | %FS | 0.293 | 0.293 | 0.707 | schematic | met |
| gemsig | tracking | at most 1 | %FS | 0.293 | 0.3906 | 0.609 | schematic | met |
| gemsig | cal_cycles | at most 64 | cycles | 22 | 22 | 42 | schematic | met |
| gemsig | power | at most 4 | mW | 1.489 | 1.489 | 2.51 | schematic | met |
| gemsig | agreement | at most 0.5 | %FS | 0.293 | 0.3906 | 0.109 | model against schematic | met |
| gemsig | ota1_gain | at least 50 | dB | 58.37 | 58.08 | 8.08 | schematic | met |
| gemsig | ota1_pm | at least 60 | deg | 84.15 | 83.36 | 23.4 | schematic | met |
| gemsig | settling | at most 40 | ns | 25.31 | 28.35 | 11.6 | schematic | met |
| gemsig | ota2_pm | at least 60 | deg | 88.21 | 85.74 | 25.7 | schematic | met |
| gemsig | cm_pm | at least 45 | deg | 86.82 | 86.82 | 41.8 | schematic | met |
| gemsig | logic_bench | at most 0 | count | 0 | 0 | 0 | configured | met |
| gemsig | logic_reset | at most 0 | count | 0 | 0 | 0 | configured | met |
| gemsig | flow_setup | at least 0 | ns | 6.662 | 6.662 | 6.66 | configured | met |
| gemsig | flow_hold | at least 0 | ns | 0.1332 | 0.1332 | 0.133 | configured | met |
| gemsig | flow_route | at most 0 | count | 0 | 0 | 0 | configured | met |
| integ1 | settling | at most 40 | ns | 26.23 | 29 | 11 | extracted | met |

The project's own rows:

| Configuration | Row | Limit | Unit | Typical | Corners | Margin | From | Status |
|---|---|---|---|---|---|---|---|---|
| gemsig | sndr_at_limits | at least 64 | dB | 71.56 | 71.56 | 7.56 | model | met |

<!-- end of results -->

Two rows of the specification are not met. The offset row misses at two comparators of 450. Comparator 0 of tt seed 3 lies between 4 and 6 mV, and comparator 0 of ss seed 3 more than 5.8 mV below its threshold, beyond the probe's reach (Attempts on offset, probe repair after attempt 4). That cal run then stops before its model, so the sndr row has no figure there, although the other 29 draws give at least 69.5 dB. The largest term of the residual offset is the random gain ratio of the preamplifier's two pairs (see Quantizer). The stretch rows are printed from the runs that gave a figure.

## Whole circuit with the extracted integ1

CI simulates the whole modulator with integ1 on its leaves with estimated wire loads, because the extracted integ1 costs more CPU a cycle. `make sch INTEG1=extracted` runs the same bench on the extracted integ1 (benches/extracted.toml), with every other block as its schematic. The model's block runs in that bench still take integ1 on its wired leaves, so its model figure compares the model with the extracted transistors. It was run at ss, 1.71 V, -40 C and +0.5 FS on commit e91069a (`make sch CORNER=ss VDD=1.71 T=-40 VIN=0.5 INTEG1=extracted`). The schematic figures come from `make sch CORNER=ss VDD=1.71 T=-40 VIN=0.5` with the benches and netlists of commit 731649d, which are those of commit e91069a for the schematic.

| Figure | integ1 with wire loads | integ1 extracted |
|---|---|---|
| Averaged output code (128 cycles) | 11.516 | 11.539 |
| Mean output | +0.50195 FS | +0.50488 FS |
| Tracking error (limit 1 %FS) | 0.195 %FS | 0.488 %FS |
| Model against transistors (limit 0.5 %FS) | 0.195 %FS | 0.488 %FS |
| Calibration | 22 cycles | 22 cycles |
| Power from VDD | 1.350 mW | 1.433 mW |
| CPU time of the transient | 2,904 s | 2,729 s |

The extracted integ1 moves the mean by 0.0029 FS, three codes more over the 128 cycles, and adds 83 uW (6%) from VDD, which was not traced further. Both runs meet the tracking limit at this point, and the extracted one uses 98% of the agreement limit, because the model's mean is exact and the whole gap is the transistors' own error.

The CPU times depend on what else the machine runs. The extracted run above shared the machine with a whole CI run at low priority. An earlier extracted run with the benches of commit 731649d, made at the same time as the schematic run and under the same load, took 3,778 CPU s against 2,922 (1.29 times). It gave the same figures, but stopped in the model's block runs before printing them (doc/failures/extracted_block_runs.md). In CI the schematic run at this point took 2,478 CPU s.

## Main curves

Each plot is drawn by a committed generator from a recorded run, and its footer names the command that made it.

The model's SNDR against input level is shown at the specification's limits and at each corner, with the block parameters measured on transistors at that corner (`make model` on commit 731649d, model/plots.py, doc/model_record.md).

| Corner | SNDR at -6 dBFS | Peak SNDR |
|---|---|---|
| tt, 1.8 V, 27 C | 74.8 dB | 78.7 dB at -1 dBFS |
| ss, 1.71 V, -40 C | 75.6 dB | 79.7 dB at -3 dBFS |
| ff, 1.89 V, 85 C | 73.5 dB | 78.5 dB at -1 dBFS |

These runs have no mismatch, and the model's own calibration leaves every trip point half a step from its threshold. The loop overloads at 0 dBFS, because the top quantizer level is 15/16 of full scale. At ss the SNDR falls to 75.4 dB at -1 dBFS, where OTA1's measured output swing is the lowest of the three corners (1.17 V), which was not investigated further.

![SNDR against input level at each corner](model_sndr_corners.png)

![SNDR against input level](model_sndr_level.png)

The output spectrum at -6 dBFS comes from the same `make model` run, a 65,536-point Blackman-Harris spectrum of the code stream, with the loop at the specification's limits and the ideal loop for comparison.

![Output spectrum at -6 dBFS](model_spectrum.png)

The comparator offsets at the quantizer input, before and after the trim, come from the cal bench over ten draws at each corner (`python3 doc/run_plots.py offsets --cal build/signoff/gemsig/spec/cal --run RUN --out doc/cal_offsets.png`, here on the fresh-clone `bash .ci/run` of commit 89066ba). The figures after trim are the middles of the probe's 2 mV bins. The figures before trim are taken back from them through the trim codes at the design step. Comparator 0 of ss seed 3 has no figure, because its trip point lies beyond the probe's reach, more than 5.8 mV below its threshold, and it is drawn at that bound.

![Comparator offsets before and after trim](cal_offsets.png)

The extracted integ1 settles slowest at ss and 85 C, 29.0 ns to 0.1% after a full-scale input against DAC code 8 (settle bench of signoff/integ1.toml, `python3 doc/run_plots.py settling --settle build/signoff/integ1/spec/settle --values build/signoff/integ1/spec/values.csv --run RUN --out doc/integ1_settling.png`, on the same run). The generator picks the worst of the nine points and checks that its own reading of the settling time agrees with the row's figure.

![Settling of the extracted integ1](integ1_settling.png)

integ1 is drawn by layout/integ1.tcl (`make layout`, then `$PYTHON_EXE doc/integ1_png.py`). Its floorplan and capacitor array are described in doc/integ1_layout.md.

![Layout of integ1](integ1_layout.png)

## Quantizer

Each comparator is a static differential-difference preamplifier (gain about 5 at tt) ahead of a StrongARM latch and a NAND output latch. The signal pair sits on the adder output and the threshold pair on two threshold nodes, both pairs nfet_01v8_lvt of 3 um by 3 um, cascoded, each with its own tail. The threshold nodes sample the comparator's tap pair in p2 and hold about 1.5 pF of 2 um MIM units. 31 of those units form the binary trim bank and one more the half-step unit. In p2 every bank unit sits at the trim midpoint, and in p1 it moves by V_t = 80 mV up or down according to its bit, on two rails that the ladder switches for all fifteen comparators. Each bit drives its four bank switches from the bit and one local inverter, and the switches of bit k are 0.42 um times 2^k wide, so every bit returns to the midpoint within p2 at ss. Code c therefore moves the threshold by (c - 15.5) steps of 4 C_u V_t / C_node, 1.965 mV by design.

The ladder cell holds the 90-unit res_high_po string with 150 fF of MIM on each tap, the 25-unit divider of the trim levels (0.39 mA from the references), the rail switches, and the preamplifiers' shared bias, mirrored from vbn. Under CAL the ends of the string go to VCM and each tap is held on VCM by its own nfet_01v8_lvt, so every threshold pair reaches VCM within the first cycle of reset without a switch in the comparators. After CAL falls the outer threshold nodes follow their taps back within about five cycles.

| Figure | Value | From |
|---|---|---|
| MOS devices | 69 a comparator, 37 in the ladder, 1,072 in the quantizer | schematic |
| Preamplifier power | 15 x 2 x 9.7 uA plus 40 uA of shared bias, about 0.60 mW at tt | operating point |
| Trim reach | 30.11 to 30.69 mV | trim bench, every corner and temperature (CI run of commit bbd44c0) and every crossing (commit 30a5034) |
| Trim step | 1.939 to 1.987 mV | trim bench, the same points |
| Decision time at ss -40 C | 1.35 ns for inputs at least 0.1 mV from the trip point, 2.38 ns worst | trim bench |

The residual offset after a trim was budgeted at 3.15 mV at the outermost threshold. The trim bench measures one comparator alone. The terms that it cannot separate are fitted to the cal bench's draws (15 comparators, 10 seeds, each corner) by benches/offset_budget.py, which models each residual as the search's half step, a gain ratio times the threshold (a systematic and a random part) and a term that does not grow with the threshold, and fits them to the probe's 2 mV bins themselves. The ranges are one sigma. The figures come from the cal bench of the fresh-clone `bash .ci/run` of commit 89066ba (`python3 benches/offset_budget.py --cal build/signoff/gemsig/spec/cal`).

| Term | Budget | Measured | From |
|---|---|---|---|
| Half a step | 1.0 mV | 0.88 to 1.03 mV | trim bench, residual after a search at 0 and at a quarter step |
| Systematic signal-to-threshold gain ratio | 0.15% (0.3 mV) | 0.20% to 0.43% (0.31 to 0.67 mV at 156 mV) on one comparator; over the draws below 0.19% at tt and below 0.24% at ss (not resolved by 2 mV bins), and -0.46% (0.70 mV) at ff | trim bench; cal bench draws |
| Random gain ratio | sigma 0.3% (about 1.35 mV, worst of 20) | sigma 0.90% at tt, 1.01% at ss and 0.76% at ff (about 0.1% either way), 3.4 to 4.5 mV worst of 20 | cal bench draws |
| Sampling, C_gd and kickback | 0.5 mV | below 0.24 to 0.36 mV at one sigma (not resolved by 2 mV bins) | cal bench draws |
| Total, added as budgeted | 3.15 mV | 5.4 to 6.1 mV | the terms above |

The random gain ratio is three times its budget and is the largest term (doc/failures/random_gain_ratio.md). Every comparator beyond 2 mV after trim is one of the three outermost on either side, and the centre comparators stay within 2 mV at every draw. The fit counts every random error that follows the threshold as gain ratio. The offset row is judged on the cal bench's own probe, not on this fit.

## Calibration

While rst_n is low, CAL is high and every trim code is 10000. CAL shorts the adder outputs to each other and to VCM, switches every comparator's threshold pair to VCM, and holds both integrators in reset. Two cycles after reset is released, gemsig_ctrl runs a successive-approximation search on all fifteen trims at once. For each bit from the MSB down it sets the bit, waits one cycle, takes three decisions and keeps the bit where the majority is one. A half-step capacitor switched by CAL shifts every comparator by half a step during the search, so the search ends on the nearest code. CAL then falls and the loop starts, and cal_done and dout follow one edge later. Trim code c places a comparator's trip point (c - 15.5) steps from its untrimmed offset.

## Offset measurement

The cal bench drives the quantizer through the real adder cell, with u from a bench source through 50 ohm and x1 and x2 held at VCM through 500 ohm. A bench instrument (benches/cal_probe.sv) releases gemsig_ctrl's reset, lets the search run, steps u once to measure the adder's gain in that run, and then bisects the trip point of each comparator at its own threshold with three decisions, at the threshold, then 4 mV and then 2 or 6 mV off it. The bins are therefore 2 mV wide, both offset limits (4 and 2 mV) are bin edges, and a trip point further than 6 mV from its threshold is out of reach and gives no figure. A bench servo places each level at the adder output during p1, because the adder's gain at ss differs for the outer thresholds from the one that the step measures (doc/failures/probe_levels_ss.md). Each decision is judged against the adder output that the comparator saw 1 ns before its latch edge, and the bench prints the largest distance between that output and its target (probe_level_error_mv). The comparators are taken from the centre outwards, so the outer threshold nodes have settled after CAL. The trip point is read at the adder output and the threshold from the tap pair, so the offset is at the quantizer input. The untrimmed offset is not probed. It is taken back from the trimmed offset and the code that the search chose, at the design step. clkgen is not simulated in this bench. Its phases come from bench sources with the edge times and rates that clkgen gives at each corner, and the time step is held under 0.2 ns while the comparators decide, because the simulator's own step control decided near-balanced comparators by its step (doc/failures/array_decision_time_step.md).

## Model

The real-number model (model/gemsig_model.sv, run in Icarus) has one module for each block of the loop, joined as in spice/gemsig.spice. Each clock cycle does what the circuit does in p1 and p2. The integrators follow the switched-capacitor integrator model of Malcovati et al., "Behavioral modeling of switched-capacitor sigma-delta modulators" (IEEE Transactions on Circuits and Systems I, 2003), with leak and gain error from the OTA's loaded DC gain, linear settling over p2, slew and output clipping. The adder applies its three measured branch weights, the comparators trip at their ladder threshold plus their untrimmed offset plus (c - 15.5) trim steps (half a step lower under CAL), and the sixteen DAC units carry their own capacitances. kT/C noise of 1 pF a side in both phases comes from a seeded generator. OTA1's own noise enters as an estimate from a .noise run of its loop in p2, because ngspice has no periodic noise analysis. model/spectrum.py takes a 65,536-point Blackman-Harris spectrum and computes the SNDR in the 200 kHz band, with DC and the signal's bins left out of the noise.

Every parameter comes from block runs that the same bench run makes at the same corner and draw (benches/blocks.py), so no bench reads another's results.

| Parameter | Block run | Used by |
|---|---|---|
| OTA gain, loop time constant, slew rate, output swing, input offset | operating point and AC loop gain of each integrator in p2 with its real load, no transient | cal, modulator |
| OTA1 noise per sample (estimate) | .noise of the first integrator's loop in p2 | cal |
| adder branch weights | AC of the adder cell in p1 on the quantizer | cal, modulator, model |
| ladder thresholds | operating point of the quantizer's taps | modulator, model; the cal bench uses the taps it sampled |
| DAC unit capacitances | AC current of each of the sixteen dac_unit cells | cal, modulator, model |
| comparator offsets and trim codes | the cal bench's own search and probe | cal |

The cal bench prints sndr_db at -6 dBFS for its corner and draw. The modulator bench prints model_gap_pct, the distance between the model's 128-cycle mean and the transistors' at the same DC input and over the same window, with the model trimmed and noiseless as the transient run is. The model bench measures the adder, ladder and DAC units of one draw and runs the model with every other block at its specification limit (OTA1 gain 50 dB, settling to 0.1% in 40 ns, residual offsets of 4 mV with alternating signs), for the project's own row sndr_at_limits.

`make model` sweeps the input from -80 to 0 dBFS and runs ten capacitor-mismatch draws at -6 dBFS, with every block at its limit. Its figures and plots are in doc/model_record.md, made by model/plots.py. The loop overloads at 0 dBFS, because the top quantizer level is 15/16 of full scale, so the usable input ends below 0 dBFS (74.8 dB at -1 dBFS in that record).

## Calibration logic

gemsig_ctrl goes through the PDK's stock OpenROAD flow on sky130hd (flow/flow.py, flow/config.mk, flow/constraint.sdc). The constraints take CLK at 100 ns, the comparator outputs arriving 45 to 50 ns before the rising edge, rst_n as an asynchronous input with its recovery checked, and the outputs settled 10 ns after the edge into 10 fF. The routed design is timed at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners with a 5% derate, on its extracted parasitics.
