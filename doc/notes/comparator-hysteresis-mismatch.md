# Comparator: hysteresis spread with mismatch

## Failure
The nominal hysteresis held at 3.7 to 4.3 mV over the corners, but eight fixed-seed mismatch samples at tt (the kit's mismatch library, ngspice seeds 1 to 8, a scratch triangle deck) gave 2.4 to 6.8 mV, so some samples fall outside 3 to 6 mV.

## Cause
We switched off the mismatch of every device but one group at a time (mm_ok=0 on the others). Of the 1.5 mV standard deviation, the decision-stage diode loads gave about 0.9 mV, the cross-coupled loads about 0.7 mV and the bleed reference about 0.45 mV, almost all of it from the single-finger reference nMOS (XMR1). A common error in the bleeds changes the diode current of both preamplifier branches, so it changes the gain and the hysteresis referred to fb. The input pairs and the buffer add little.

## Fix
- The preamplifier gain rose from about 4 to about 6 (12 uA tail, 5 uA bleeds), which divides the decision-stage error by 1.5.
- The bleed reference runs at 4 uA from four mirror fingers, which halves its error.
- The decision-stage loads are four diode fingers and seven cross-coupled fingers (b = 1.75).

The eight samples now give 2.6 to 5.5 mV (mean 3.9 mV, standard deviation about 1.0 mV), and the three signoff samples 3.3 to 5.5 mV at tt and 3.7 to 5.9 mV at ss_cold. The spread is still too wide for a good yield.

## What remains
The relative spread falls with ln(b) and with the load's gm/I times its threshold mismatch. Loads with 0.25 um channels and b = 2 gave a 13% relative spread, but 6.7 mV of hysteresis and 3.5 ns in the latch at ss_cold. The later changes are in comparator-hysteresis-corners.md.
