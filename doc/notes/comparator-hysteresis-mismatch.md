# Comparator: hysteresis spread with mismatch

## Failure
The nominal hysteresis holds at 3.7 to 4.3 mV over the corners and rails. Six mismatch samples at tt gave 2.5 to 6.8 mV (mean 4.8 mV, standard deviation 1.5 mV), so some samples fall outside 3 to 6 mV. The offset of the same samples stayed between -3.8 and +2.5 mV. These figures come from a private tt deck with the kit's mismatch library and ngspice seeds 1 to 6, not from a signoff sample run.

## Cause
The decision stage sets the hysteresis through the ratio of its cross-coupled to diode pMOS (1.61). To be fast enough for 3 ns at tt, these devices are 0.3u/0.13u fingers (0.12 and 0.19 um2), so their threshold mismatch is 5 to 6 mV, and the hysteresis depends steeply on the ratio near this operating point.

## Fix
Not fixed. Stage loads at 0.5u/0.2u fingers halve the mismatch of the ratio but raise the delay at tt to about 3.8 ns, so the sizing trades the tt delay limit against the hysteresis spread. The 40-sample population will show the spread. If the loop cannot take it, we will take the larger loads and add tail current to the decision stage, within the 30 uA budget.
