# Trim bench decisions that depend on the simulator

## Symptom

The first trim bench took 7 CPU minutes for one run. Run at reltol 1e-3, and later 3e-4, to save
time, its bisection records at tt and ff were not monotonic: a comparator decided 1 at -40.0 mV and
0 at -39.5 mV, and adjacent trim steps at ff -40 C came out between 0.8 mV and 4.0 mV. The same
deck at reltol 1e-4 gave steps between 1.9 mV and 2.5 mV.

## Cause

At reltol above 1e-4 the Newton tolerance on the integration nodes reaches the millivolt level,
more than the input the comparator has to resolve, and fast corners suffer most. Most time points
fall on the clock generator's edges, about 440 per cycle at reltol 1e-4, so the cycle count sets
the run time. Loosening trtol to 60 broke the bisection altogether.

## Fix

The deck runs at reltol 1e-4 with trtol 25 and measures each trip point with a five-cycle bisection
that starts one estimated step above the previous code, 180 cycles in all. A run then takes about
two CPU minutes, twice the one-minute budget of a short deck. The trip finder refuses a record whose
decisions are mixed over more than three input spacings, and a bisection whose final bracket is wider
than 0.3 mV.

A second trap sat in the bisection sources: a braced parameter expression after a minus sign in a
B-source (`- {cycles-1}`) evaluated to the wrong number in ngspice 45, so the steps did not halve.
The B-sources spell out their constants.
