# Model block runs on the extracted integ1

## Symptom

The first `make sch CORNER=ss VDD=1.71 T=-40 VIN=0.5 INTEG1=extracted` run, with the benches of commit 731649d,
finished its transient in 3,778 CPU s and then stopped in the model's block runs with
'no such device or model name m.xi1.xota.xm3.msky130_fd_pr__pfet_01v8', so it printed no figure.

## Cause

The block run of the first integrator reads the OTA's branch currents and saturation voltages by
the device names of the schematic. With integ1 in the bench's cells, signoff's netlist holds the
extracted integ1, whose devices are renumbered (X0, X1 and so on), and ngspice took that definition
before the schematic copy that the block run includes.

## Fix

In the extracted run the modulator bench writes a copy of signoff's netlist without the extracted
integ1 for the block runs, which then take integ1 on its leaves with wire loads, as in CI. The
model's parameters therefore come from the schematic, and the transient from the extracted layout.
tests/test_modulator.py checks the copy. A run of the block runs alone on the stored netlist of the
failed run gave the same parameters as the block runs of `make model` at ss (doc/model_record.md).
The rerun on commit e91069a printed every figure (datasheet, Whole circuit with the extracted integ1).
