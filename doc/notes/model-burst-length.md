# Model: single pulses where the transistors pass pairs, at ss_cold and at 5 mA

## Failure
With the 5 mA transistor loop added to the model bench (`signoff sim signoff/halfrail.toml model --corner tt` and `--corner ss_cold`, the model as it stood), the model passed one pulse a burst where the transistor loop passed two:

| Case | Transistors, mean and ripple | Model, mean and ripple |
|---|---|---|
| ss_cold, 1 mA, 0.4 to 2 us | 1.2136 V, 38.2 mV, four bursts of two | 1.2062 V, 19.2 mV, eight single pulses |
| tt, 5 mA, 0.3 to 1.5 us | 1.2056 V, 54.0 mV, seven single and five double | 1.2016 V, 36.9 mV, sixteen single |

## Cause
We lined up each burst of the transistor loop against the model's. The charge of one pulse and its shape in phase 1 agreed within about 1 mV, but three timings were missing from the model:
- Phase 2 started in the model as gck fell plus the phase-1 latency. In the converter S4 turns on first and S3 only after it, so the current of phase 2 starts about 0.7 ns after the bottom plate falls (3.3 ns after gck falls at tt, 4.6 ns at ss_cold). At 1 mA about half of a pulse's rise comes in phase 2, so the output crosses the upper trip point that much later.
- The comparator's delay was the 5 mV step figure at every overdrive. In the loop the output crosses a trip point slowly, and the delay at 1 mV (9.8 ns at ss_cold against 4.9 ns at 5 mV) is closer to what the loop sees.
- The clock gate sampled pass at the clock edge. In the converter gck rises 0.9 to 1.4 ns after clk and the latch needs pass about 0.3 to 0.6 ns before clk, so pass has to fall 1.2 to 1.9 ns before gck rises to drop the next cycle. At ss_cold pass fell 1.55 ns before gck, too late, and the second pulse passed.

## Fix
- benches/model_stage.sp measures latency_fall from gck falling to the main S3 gate passing the held output plus 0.9 V. The model's phase 1 runs from latency after gck rises to latency_fall after it falls, and the phase resistance is solved for those unequal phases.
- benches/model_comparator.sp adds the delays at 1 mV. The fit turns d1 and d5 into a preamplifier pole and a fixed delay, and the model compares the lagged fb with the trip points.
- benches/model_gate.sp bisects how far ahead of the clock edge pass must fall for the cycle to be dropped and measures the clk to gck delay. The model samples pass their sum ahead of gck.

Rerun on the same transistor tables with the new fits (the model alone, outside signoff), the model came within 3.8 mV on the mean and 9 % on the ripple at 1 and 5 mA at every corner.
