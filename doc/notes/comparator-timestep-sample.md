# Comparator bench: time step too small on a mismatch sample

## Failure
With the cross-coupled loads at exactly twice the diode (b = 2.0), the triangle run of sample 1 at tt stopped at 4.58 us with "Timestep too small, trouble with node vcore", so that sample gave no delay or hysteresis. The same message came up in a few scratch runs with part of the mismatch switched off.

## Cause
Not found. The run stops during the slow triangle, near the time of a trip, and we did not investigate it further.

## Fix
None in the bench. The cell uses b = 1.97 (see comparator-hysteresis-corners.md), and with it every signoff sample at the four corners and seeds 1 to 8 at tt finish. A sample that stops is reported by signoff as not measured, so a recurrence cannot pass unseen.
