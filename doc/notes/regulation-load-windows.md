# Load windows too short at ff_cold

## Symptom

In the first CI run with start-up, loads and efficiency in one run, the regulation bench at ff_cold stopped with "1 pulse edges between 4.55e-06 and 5.55e-06 s; a mean over whole periods needs two", so every figure of that corner was missing.

## Cause

At ff_cold the output carries the largest pulses, and at 1 mA single pulses came 0.55 us apart (4.531, 5.081 and 5.631 us). A 1.0 us window can then hold a single edge, and a mean over whole periods needs two. The 0.5 mA window of 1.5 us had the same weakness against a 1.05 us period.

## Fix

Each window is 2.5 pulse periods at ff_cold: 0.5 us at 5 mA, 0.7 us at 2 mA, 1.4 us at 1 mA and 2.7 us at 0.5 mA, after 0.25 us of settling. The second CI run gave every figure at every corner and sample.
