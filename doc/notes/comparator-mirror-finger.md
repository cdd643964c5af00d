# Comparator: mirror ratio lost to finger width

## Failure
The first bias monitor mirrored ibias with a single 1 um wide nMOS against a 5 um wide diode, both 1 um long. At ibias = 2.5 uA it carried 0.36 uA at tt and 0.23 uA at ss_cold instead of 0.5 uA, so the bias_ok trip point moved by a factor of two between corners.

## Cause
The threshold voltage of sg13_lv_nmos depends on finger width. A 1 um finger against 5 um fingers gives a ratio error that changes with the corner.

## Fix
Every nMOS mirror in the comparator is now built from the same 1u/1u finger as the ibias diode (5 fingers), and the pMOS bleed mirror uses one 0.5u/1u finger for the reference and the bleeds. A 1u/1u finger against the 5-finger diode then gives 1.03 uA at tt, ss_cold and ff_cold. Only the bias-check leg (MR5, 0.5u/4u) is left off the grid, because its current only sets the bias_ok trip point.

The mirror finger is now 1u/5u and the check leg 0.5u/8u, for matching (see comparator-hysteresis-corners.md). bias_ok then trips between 1.0 and 2.0 uA of ibias over the four corners.
