# Decap units at half their counted area

## Symptom

The loop at tt and 1 mA drooped at 166 mV/us between refreshes, which is 6.0 nF on vout against the 9.2 nF expected, and one refresh lifted vout by 50 mV.

## Cause

The output and input decap units were written `w=22u ng=2` for two 22 um fingers. The kit's `w` is the total width of all fingers, so each unit held 220 um2 of gate instead of 440 um2. A one-unit deck gave 0.80 pF of MIM and 0.93 pF of hv nMOS, so Cout was 5.9 nF and the input decoupling about 1.5 nF.

## Fix

- The units are `w=44u ng=2` (two 22 x 10 um fingers), which fit the 25 um pitch under the 23 um MIM.
- benches/units.sp measures each unit by AC at its operating voltage at every corner. The MIM moves by -10 % and +10 % at the cap corners, so the count is 3700 output units (9.16 nF at ss_hot, 8.42 nF with the old 3400) and 1700 input units (3.21 nF at ss_hot).
- The loop bench reads the capacitance on vout from the droop between pulses, and a row holds it at 9.2 nF (Cout and the parked Cfly). At tt, 1 mA the first run after the fix read 9.21 nF with 3400 units.
