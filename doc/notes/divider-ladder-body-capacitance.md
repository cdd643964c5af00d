# Divider: rppd body capacitance bends the tap ratio

## Failure
With all pieces over the substrate and 2 pF plates split at tap 8, tap 8 fell 8% behind its ratio about 10 ns after a step on vout and recovered only with the 240 ns time constant of the ladder and its plates. fb, which follows the tap through the switch, was still 5.8% off 100 ns after the step (schematic, tt, code 8). About half of the sag came from the ladder itself and the rest from the selector tree then in use (see the note on the binary tree). Moving the whole upper section over an n-well tied to vout fixed tap 8, but the taps away from it were still up to 2% off at 30 MHz (tap 0 high, tap 15 low). At ff_cold the switch is strong enough to pass that to fb, which was 1.07% off 1 ns after the edge at codes 0 and 15 (divider bench, ff_cold).

## Cause
2 um wide rppd has about 0.12 fF/um2 of body capacitance, 0.43 pF over the ladder. Charging it from the ladder draws current that the plates at tap 8 must supply, and the sections behave as distributed RC lines. Near the tap chain the upper line pulls towards vout and the lower towards vss.

## Fix
Each piece now sits over an n-well tied to vout or over the substrate, chosen by a first-order error-feedback rule so that the share of pieces over vout follows the ladder voltage at that point (all over vout near the top, alternating around the taps, all over the substrate near the bottom). The body capacitance then draws no current while every node holds its ratio, and the taps stay within 0.25% of their ratio up to 70 MHz and within 0.55% up to 250 MHz (schematic AC runs at tt, ss_cold and ff_cold). The plates were cut to 1 pF, and the upper one also carries the 13 fF of switch diffusion on the taps (ctaps).

The layout must keep each piece over its own well or the substrate as listed in the netlist. The wells add area, and the kit's LVS treatment of rppd over n-well has not been checked.
