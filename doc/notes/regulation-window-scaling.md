# Regulation windows scaled to the input

## Failure

To cut CI time the regulation bench's load windows were scaled from those of ff_cold by (vin - 2 vout) / (3.63 V - 2.4 V), with a 0.5 us floor, on the reasoning that the charge of a pulse, and so the spacing of single pulses at a light load, follows vin - 2 vout. A run at ss_cold (signoff sim) passed. In the CI run of 158c2a6 the corner run at ss_hot stopped in its post: "1 pulse edges between 4.85e-06 and 6.1e-06 s", so every regulation row lost its ss_hot value and CI failed.

## Cause

At ss_hot and 0.5 mA the converter passes pulses in pairs (gck rising at 4.832 and 4.857 us, 5.557 and 5.582 us, then 6.182 us), and a mean over whole periods runs from the start of one burst to the start of a later one. The bursts were 0.6 to 0.7 us apart, not the 0.4 us of single pulses that the scaling assumed, so the 1.25 us window held one burst start. The scaling rested on an estimate of the pulse spacing, not on the spacing the loop takes.

## Fix

The scaling was dropped, and every corner keeps the ff_cold windows, which held two burst starts at every corner and sample in every earlier CI run. The shorter start-up window (2.0 us after en instead of 2.5 us) and KLU stay. The corner run at ss_hot was run again before the stop (signoff sim); the whole CI was not run again on this change.
