# Comparator: preamplifier gain from cross-coupled loads

## Failure
The first preamplifier took its gain of about 4 from diode loads with cross-coupled pMOS at 0.6 of the diode size. The hysteresis came out right on the slow triangle, but the delay for 5 mV of overdrive was 20 ns at tt.

## Cause
The cross-coupled loads raise the gain near balance only. The load can absorb a differential current of (1 - b)/(1 + b) of the tail current (b is the cross-coupled to diode ratio), which is about 1.4 uA of 10 uA at b = 0.75, so the output compressed to about 25 mV for 7 mV in. The loads were also 1 um long, which put about 80 fF on each output.

## Fix
The preamplifier now has weak-inversion diode loads with a mirrored pMOS bleed in parallel. The bleed takes 3 of the 4 uA in each branch, so the gain is set by a current ratio (about 4) and stays linear over the overdrive range. We moved the loads to 0.5 um length. With the pair near 8 um2 the offset sigma stays near 2 mV.

The bleed reference must see the same drain voltage at every rail. A version that stacked an nMOS diode in the reference leg shifted the bleed current with vcore and brought the hysteresis down to 2.5 mV at ff_cold. The reference leg therefore copies a preamplifier branch (nMOS gate at vref), and the bias check has its own leg.
