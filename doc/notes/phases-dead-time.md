# Dead time too long at ss_hot

## Symptom

The first non-overlap generator used 1.0 um channels for the slow devices of its delay cells. phases gave 0.76 ns of dead time at tt and 1.20 ns at ss_hot, at the top of the 1.2 ns bound.

## Cause

The long-channel pMOS that sets the first half of the delay loses most at 105 C, so ss_hot is the slow corner for dead time rather than ss_cold.

## Fix

The slow devices now have 0.7 um channels. phases gives 0.57 ns at tt, 0.90 ns at ss_hot and about 0.4 ns at ff_cold.
