# Cal run over its CPU budget

## Symptom

The plan budgets about 1.5 CPU minutes for one cal run at ss. The first cal bench, which
measured the trimmed offsets with a ramp of 1 mV steps across a 10 mV window at each threshold
(about 240 clock cycles), took 14 CPU minutes at tt and hit the 10-minute limit of the bench.

## Cause

The quantizer is 15 cmp_unit cells of 75 devices each plus clkgen, and every clock edge of the
StrongARM array needs about 55 time points at about six Newton iterations each. One clock cycle
costs about 3.8 CPU seconds at tt and 4.6 CPU seconds at ss (ngspice 45, KLU). The 22 cycles of
the search alone are therefore over the budget. Any XSPICE device also lowers trtol to 1, which
tripled the time points until the deck restored it.

## Fix

The deck sets `xtrtol=7` and KLU, and caps the time step at 5 ns between edges. The trimmed
offsets are bisected by a bench instrument (benches/cal_probe.sv) in five cycles per comparator
instead of ramped, and the untrimmed ramp uses 5 mV steps, which brings a run to 121 cycles.
Device bypass was tried and rejected because it changed the calibration codes of the same seed.
The run is still several times the budget, so the budget is unmet.
