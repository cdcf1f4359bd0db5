# OTAs without bias in the first modulator run

## Symptom

The first whole-modulator run drew 0.07 mW from VDD and every output code was 0.

## Cause

The bench's IBIAS source was written with its nodes in the order that draws 10 uA out of the
IBIAS pin, so the bias mirrors and both OTAs were off.

## Fix

The source now drives 10 uA into the pin (`ibias 0 ibias_node dc 10u`), as the port table gives.
