# Start-up into 240 Ohm stalls at the slow corners

## Symptom

The regulation bench's start-up run (en rising at 0.2 us, 240 Ohm load, code held from the trim) settles at tt in 1.13 us with a 1.220 V peak and the bottom plate no lower than -0.145 V. At ss_hot the output stops at 0.90 V and at ss_cold at 1.03 V, and the 0.5 us running mean never enters the band (schematic, signoff run of the regulation bench).

## Cause

Below the detector threshold (about 1.05 V) only the 40 um start-up segment of S3 discharges Cfly in phase 2. At ss, with 2.97 V in and 105 C, that path has an output resistance of about 156 Ohm, so the converter can carry only (1.485 V - 0.90 V) / 156 Ohm = 3.7 mA, which the 240 Ohm load draws at 0.90 V. The output never reaches the threshold that enables the main segment.

## Fix

Not made yet. The start-up segment must carry the load up to the threshold at ss_hot, which needs its output resistance under about 99 Ohm (some 70 to 80 um), while the bottom plate at ff_cold with vout near 0 stays above -0.3 V (the start-up segment against S4, about 80/980 of 3.63 V). A lower threshold trades the same way. The rows startup_time at ss_hot and ss_cold stay in signoff/pending until then.

## Side effect in the regulation bench

The bench prints the missing start-up time as a line starting with "error:" and goes on to print its other figures. signoff reads such a line as a failed run and sets aside every figure of it, so the trimmed means, ripple, efficiency and start-up plate at ss_hot and ss_cold are not judged, although their logs hold them. The message must become a plain note, so that only the start-up time is missing.
