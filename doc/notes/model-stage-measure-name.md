# Stage output resistance read against 0 V

## Symptom

The first signoff run of the model fit at tt gave a stage output resistance of 115.9 Ohm. The same deck, read with the held 1.2 V taken as a constant, had given 31.6 Ohm at 14.2 mA.

## Cause

The deck measured the held output with `meas tran vout avg v(vout)`, after `let vout = -999` had set the measure's value to mark a failed measure. In ngspice a node's voltage is the vector named after the node, so the `let` replaced the waveform of vout with one sample, and the average over it came out as 0 V (the log shows the window ending at 0 s). ngspice gave no warning, and (1.65 V - 0 V) / 14.2 mA is 115.9 Ohm.

## Fix

- The measure is named vheld. No vector that the model decks set shares a name with a node.
- The fit refuses a held output outside 0 V to half of vin, with a test on both sides.
