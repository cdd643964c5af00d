# The 10 us core-rail ramp ran past signoff's time-out

## Symptom

In the first CI run of this layout, vcore_ramp_slow at tt and ss_cold gave no figure: "ngspice had not finished after 30 minutes".

## Cause

The deck simulates 10.5 us of the whole converter under the 50 ps step ceiling. Beside about ten other runs on 8 cores that takes 25 to 30 minutes, which is signoff's default limit for one run.

## Fix

The bench has `minutes = 60` in signoff/halfrail.toml. In the second CI run the four runs finished with peaks of 1.236 to 1.246 V. The deck is the longest single run of CI, so a shorter record of the same hazard (a slower ramp of vcore only until the comparator is valid) is the next place to cut.
