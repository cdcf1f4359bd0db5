# Random gain ratio three times its budget

## Symptom

The residual-offset budget allows a random signal-to-threshold gain ratio of sigma 0.3%, about 1.35 mV
at the outermost threshold for the worst of 20 outer draws. Fitted to the cal bench's draws of the
fresh-clone run of commit 89066ba (`python3 benches/offset_budget.py --cal FOLDER`), the random error that
grows with the threshold is 0.90% at tt, 1.01% at ss and 0.76% at ff (one sigma ranges about 0.1%
either way). Every comparator beyond 2 mV after trim is one of the three outermost on either side
(0 to 2, 12 to 14), with both signs, and the centre comparators (6 to 8) stay within 2 mV at all 30
draws. The two misses of the offset row (comparator 0 of tt seed 3 and of ss seed 3) are outer ones.

## Cause

The trim is found at VCM and corrects only the part of the offset that does not depend on the
threshold. An error in the ratio of the gains of the signal pair and the threshold pair moves each
trip point by that error times its threshold, up to about 153 mV at the adder output, and the search
cannot see it. The fit counts every random error that follows the threshold as gain ratio, so a
sampling error of the threshold nodes that grows with the tap voltage is included. The cal bench
cannot separate the two, and the mismatch of the pairs and of their tail mirrors has not been
simulated alone.

## Fix

Not made. The offset row stays pending after attempt 4 (Attempts on offset). The budget's figure of
0.3% is not met by the drawn preamplifier, so any further attempt must first measure the ratio of one
comparator over mismatch seeds at its outermost threshold, then size the pairs, their cascodes and
their tail mirrors for it, and account for the added input capacitance in the adder's g.
