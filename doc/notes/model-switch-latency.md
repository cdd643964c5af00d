# Model: single pulses where the transistors pass pairs

## Failure
The first model bench runs put the model's mean 6.6 mV under the transistor loop at ss_hot and 6.3 mV under at ss_cold (1 mA, code 8), with 19 mV of ripple against 35 mV. At tt and ff_cold they agreed within 2.3 and 0.9 mV.

## Cause
At the slow corners the transistor loop passes pulses in pairs (gck at 657 and 682 ns, then 1007 and 1032 ns at ss_hot), the model one at a time. The model started phase 1 on the gck edge, while in the converter the non-overlap generator, the shifters and the drivers take 2.5 ns at tt and 4.3 ns at ss_hot to turn the switches on. The later charge moves fb over the upper trip too late for the comparator to drop pass before the next clock edge.

## Fix
The stage run measures the latency from gck to the bottom plate rising through half the held output (latency_s in benches/model_stage.sp), and the model starts phase 1 that long after gck rises. The agreement is now 2.1 mV at tt and 2.2 mV at ss_hot, with 33 mV of model ripple against 35 mV at ss_hot.
