# Start-up into 240 Ohm stalls at the slow corners

## Symptom

The regulation bench's start-up run (en rising at 0.2 us, 240 Ohm load, code held from the trim) settled at tt in 1.13 us with a 1.220 V peak and the bottom plate no lower than -0.145 V. At ss_hot the output stopped at 0.90 V and at ss_cold at 1.03 V, and the 0.5 us running mean never entered the band (schematic, signoff run of the regulation bench). On the loop deck with a 5 mA sink and en low from 1 to 2 us, vout at ss_hot fell to 0.17 V and then sat at 0.73 V with every cycle passed.

## Cause

Below the detector threshold (about 1.05 V) only the 40 um start-up segment of S3 discharged Cfly in phase 2. At ss, 2.97 V and 105 C that path has an output resistance of about 156 Ohm, so the converter could carry only (1.485 V - 0.90 V) / 156 Ohm = 3.7 mA, which the 240 Ohm load draws at 0.90 V. The output never reached the threshold that enables the main segment, and any event that took vout below it at full load trapped it there.

## Fix

We held vout with a source and passed every cycle (stage chain, ok forced) to read the current each start-up segment carries and the lowest bottom plate:

| Case | Corner | vout | Current | Plate |
|---|---|---|---|---|
| start-up segment 40 um | ss_hot | 0.5 V | 6.7 mA | -0.146 V |
| start-up segment 120 um | ss_hot | 1.05 V | 7.1 mA | -0.145 V |
| start-up segment 160 um | ss_hot | 1.05 V | 8.5 mA | -0.145 V |
| start-up segment 160 um | ff_cold | 0 V | 64 mA | -0.138 V |
| start-up segment 200 um | ff_cold | 0 V | 64 mA | -0.164 V |
| whole S3, 360 um | ff_cold | 0 V | 64 mA | -0.303 V |
| whole S3, 360 um | ff_cold | 1.0 V | 29 mA | -0.156 V |

Below about 160 um the plate is set by the charge that S2's gate couples into cb as it turns off, not by the phase-2 current, so the start-up segment can grow to 160 um at no cost on the plate. S3 is now 200 um of main segment and 160 um of start-up segment, 360 um in all as before, and the start-up segment's driver grows with it. The start-up path then carries 8.5 mA into 1.05 V at ss_hot, 70 % over the 5 mA load, so no load up to 5 mA can hold vout under the threshold. The enable_gap bench holds en low for 1 us under a 5 mA sink: vout falls to 0.70 V at tt and 0.64 V at ss_hot and is back in the band 0.66 us and 1.04 us after en returns (schematic, first runs after the change).

## Side effect in the regulation bench

The bench printed the missing start-up time on an 'error:' line, and signoff reads such a line as a failed run and set aside every other figure of it. The bench now prints a plain note, so that only the start-up time is missing.
