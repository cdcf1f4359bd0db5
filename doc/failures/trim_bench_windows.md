# Trim bench steps off by its own windows

## Symptom

Once the threshold nodes stepped evenly at ss -40 C (1.961 mV a code, read from gp - gn before each
decision), the trim bench still reported steps from 1.927 mV to 2.017 mV. The step from code 0 to 1
was the largest in every ss run, and the others scattered by about 0.02 mV around the node's step.

## Cause

Two faults of the measurement. Code 0 follows the jump from code 15 and the switch-on of the half
step, and its trip point was taken over both of its windows. At ss the threshold nodes need one or
two cycles to settle after that change, so the first decisions of the acquisition were made against
a threshold up to 0.25 mV away, and they widened the bracket of the whole run. Every other code was
bisected from 0.375 mV down to 12 uV, so its trip point was known within 12 uV and a step within
24 uV, about a third of the 65 uV that the trim rows leave.

## Fix

The trip finder takes each trip point from the last window of its run, after the nodes have
settled. Code windows start at 0.1875 mV and end on 3 uV moves. The window after each acquisition
still starts at 0.375 mV, because the acquisition can end up to about 0.4 mV from the settled trip
point. A first try with 0.1875 mV there too left code 0 unbracketed at ss -40 C, which the finder
refused.
