# Comparator noise

ngspice has no periodic noise analysis and its devices are silent in transient, so the comparator noise is an estimate from .noise (benches/comparator_noise.sp). fb sits at vref, so the preamplifier is balanced and the decision stage holds its state. The noise at the preamplifier output over its own roll-off, divided by its gain, is the noise that the decision stage sees, referred to fb. The divider halves are rppd, and the bench first checks that one rppd makes the thermal noise of a plain resistor of the same value (ratio 1.000 at tt), because the kit's resistor is a compact model.

At tt the schematic gives 0.40 mV rms at fb from 1 kHz to 10 GHz, nearly all of it above 1 MHz, with a preamplifier gain of 4.8 and a bandwidth of 159 MHz. This is above a tenth of the 3 mV least hysteresis (0.3 mV), so noise can move a trip by more than we allow. The 5 uA bleeds that set the preamplifier gain add their own current noise to 1 uA diodes, which is the likely main source. We have not yet read the contribution of each device.
