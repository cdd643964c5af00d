# Model fit: comparator triangle stopped in the solver

## Failure
The short comparator deck of the model fit (benches/model_comparator.sp) first ran its triangle at 6 mV/us with the 10 ns step of the comparator bench. On mismatch sample 1 at tt (population bench, `signoff sim ... population --samples 2`) ngspice stopped with "Timestep too small" at 3.02 us, as fb crossed the upper trip point.

## Cause
The decision stage flips in a few hundred ps. A 10 ns step that spans the flip sends Newton far off, the same mechanism as in the converter decks (doc/notes/loop-convergence.md). The comparator bench runs its triangle at half the slope, so the flip fell at other times and that bench never stopped.

## Fix
The triangle now spans vref plus and minus 10 mV (the trip points sit within about 5 mV of vref on every sample seen) at 12 mV/us and runs with a 200 ps ceiling on the step. At that slope the comparator's 4 to 6 ns of delay moves each trip point by under 0.08 mV.
