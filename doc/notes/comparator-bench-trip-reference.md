# Comparator bench: delay step on a mismatch sample

## Failure
On mismatch sample 1 at tt the comparator bench stopped at the 1 mV step ("did not cross vref") and gave no delay figures, so the sample rows could not be judged.

## Cause
The sample has an offset of -3.8 mV, so both trip points sit below vref (0.598 and 0.594 V). A step to 1 mV beyond the upper trip ends below vref, and the delay was timed from fb crossing vref.

## Fix
The delay is now timed from fb crossing the trip point of its own direction, which the triangle run measured for that sample, and every step starts from the centre of the window. On a nominal run the two references differ by a few tens of picoseconds, because the steps have 100 ps edges.
