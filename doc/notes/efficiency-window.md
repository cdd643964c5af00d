# Efficiency and means over windows that were not whole pulse periods

## Failure
A signoff sim of the regulation bench at the four corners (70 ps ceiling, extracted core) read the efficiency at 3.3 V and 5 mA as 61.7 % at tt, 67.9 % at ss_hot, 58.9 % at ss_cold and 65.7 % at ff_cold. A spread of nine points between corners whose loss is mostly the 2:1 ratio itself (1.2 V against 1.65 V) did not look real. At ss_hot the window ran from the third pulse of a burst of three (vout 1.213 V) to the second of a pair (1.196 V), so the output capacitor gave up about 0.2 nJ inside a window of 2.4 nJ delivered.

## Cause
Two faults of the measurement, not of the circuit:
- The window ran from the first gated-clock edge inside it to the last. In skip mode the pulses come in bursts of one to three, and the first and last edges can sit at different places in a burst, so vout at the two ends differed by 10 to 25 mV.
- Even from the first pulse of one burst to the first of another, vout differs by up to the droop of one clock period (the first pulse waits for a clock edge after the decision): 13 mV at 5 mA. Over a 0.4 us window at 5 mA that is still about 3 % of efficiency.

## Fix
- halfrail/figures.py: where the loop skips inside the window, the window runs from the first pulse of one burst to the first pulse of a later burst; where every cycle is passed, from edge to edge as before. Tests: a burst pattern whose edge-to-edge window holds 4.8 periods and whose burst-to-burst window holds four (mean exact), and the every-cycle case.
- The efficiency counts the energy that the output capacitance gains across the window, 0.5 C (v_end^2 - v_start^2), as delivered. The regulation bench measures C in the same run from the droop between pulses at 0.5 mA (printed as regulation.cvout_nf: 10.00, 9.36, 9.49 and 10.66 nF at tt, ss_hot, ss_cold and ff_cold, matching the loop bench's 10.00, 9.36, 9.49 and 10.67 nF). The model bench passes the model's own Cout. Tests: a known drift of vout in both directions.
- Recomputed from the same four runs' tables: 63.7, 62.7, 63.5 and 63.7 % at tt, ss_hot, ss_cold and ff_cold.
