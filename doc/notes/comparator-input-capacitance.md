# Comparator: input capacitance at fb with more preamplifier gain

## Failure
After the preamplifier gain rose from 4.8 to 7.4, the capacitance at fb came to 41 to 46 fF over the corners, above the 40 fF that the divider's capacitive ratio allows for. The previous cell gave 38 to 40 fF on the same deck.

## Cause
fb drives the gate of XM1 alone, with vref held, so the gate-drain capacitance of XM1 is multiplied by about one plus half the gain. Most of the rest is the gate-bulk capacitance of the 8 um2 pair in weak inversion.

## Fix
The pair is 6u/1u instead of 8u/1u, and fb now sees 32 to 36 fF over the corners. The offset sigma rises from about 2.0 to 2.3 mV, which the trim absorbs, and the noise at tt from 0.276 to 0.296 mV. A lower W/L also moves the gain slightly less with the corner (ratio of the ss_hot to the ff_cold hysteresis 1.24 instead of 1.31).

The capacitance was read in a scratch deck that drives fb from an AC source at 0.6 V with vref through 1 kOhm, the decision stage held, and the clock-gate load on pass, as the imaginary part of the source current at 1 MHz.
