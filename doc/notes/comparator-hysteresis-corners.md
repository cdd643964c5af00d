# Comparator: hysteresis spread over corners and samples

## Failure
With the preamplifier gain raised to about 7.5 (see comparator-delay-ss-cold.md), sample 3 at ss_hot gave 6.12 mV against the 6 mV row, while sample 1 at ff_cold gave 3.06 mV, just above the 3 mV row.

## Cause
The hysteresis of the decision stage itself, referred to pa and pb, stays between 28 and 30 mV at every corner. What moves is the preamplifier gain, 6.2 at ss_hot and 7.9 at ff_cold in the final cell, so the hysteresis at fb runs from 3.65 mV (ff_cold) to 4.53 mV (ss_hot). A larger diode (XM3) flattens it only a little, and a pair deeper in weak inversion makes it worse. Sample 3 is high at every corner, by about 22% at tt, so the two ends of the window are each met with little margin.

We looked at the spread by keeping the mismatch of one group of devices at a time (mm_ok=0 on the rest, 16 seeds at tt). Note that this changes the draws of the devices that keep their mismatch, so the groups compare only as populations, not seed by seed. With 1u/2u mirror fingers and a gain of 7.5, the decision-stage loads gave a standard deviation of 0.79 mV and the bias mirrors 0.58 mV. The input pairs, the preamplifier diodes and the buffer gave less than 0.05 mV. Larger decision-stage loads (1.5 times the width) did not change the spread.

The gain rests on the diode current, which is the small difference between half the tail current (XMT1) and the bleed (XMR1 and the pMOS mirror), so any error in the XMT1 to XMR1 ratio comes back roughly ten times larger in the gain.

## Fix
- Every nMOS mirror on ibias (XMB, XMT1, XMR1, XMT2) uses 1u/5u fingers instead of 1u/1u. This lowers their gm/I and their threshold mismatch together. Over seeds 1 to 8 the standard deviation went from 0.67 mV with 1u/3u fingers to 0.58 mV with 1u/5u. At ss_cold the tail (XMT1) still carries 14.0 of its 15 uA and the bleed reference (XMR1) 6.5 of 7 uA, so the diode current tracks.
- The bleed reference carries 7 uA through seven fingers, the same device as each bleed.
- The cross-coupled loads are 1.97 times the diode (eight 0.295 um fingers against four 0.3 um fingers).
- The input pair is 6u/1u (see comparator-input-capacitance.md), which moves the gain slightly less with the corner.

Over seeds 1 to 8 at tt the hysteresis is now 3.27 to 5.05 mV (mean 4.07 mV, standard deviation 0.60 mV), against 2.6 to 5.5 mV (about 1.0 mV) before. The signoff samples give 4.48 to 5.68 mV at ss_hot and 3.17 to 4.72 mV at ff_cold.

## What remains
The nominal hysteresis is 3.65 mV (ff_cold) to 4.53 mV (ss_hot), so the centre is about 4.0 mV rather than 4.5 mV, and seed 8 at tt (3.27 mV) sits just below the 3.3 mV we aimed for. With b = 2.0 sample 3 at ss_hot gave 6.04 mV, so the window 3 to 6 mV holds the corners and samples only at b close to 1.97. More margin needs a preamplifier gain that does not move with the corner, or a smaller spread in the bias mirrors, for example by more mirror current.
