# Output resistance at the floor of the stage

## Symptom

A model run with rout = 31.25 Ohm, Cfly = 200 pF and T = 25 ns finished without an error, although the stage can't reach an output resistance of T / (4 Cfly) with any finite switch resistance.

## Cause

In double precision 25e-9 / (4 x 2e-10) is 31.249999999999996, so the given rout sat just above the computed floor. atanh of a ratio one part in 1e16 under 1 gave a phase resistance of 1.7 Ohm, and the step check let it through.

## Fix

The model stops with an error when rout is within one part in 1e9 of the floor or under it. The tests run rout at 31.25 and 30 Ohm, and both must fail.
