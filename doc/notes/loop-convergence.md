# Time step failures in the whole loop

## Symptom

About a third of the whole-converter runs stopped with "Timestep too small ... trouble with node vin_l", at corners and samples that moved with any change of the circuit or the options. Some runs at 3.4 to 3.63 V also failed their operating point and fell back to a transient one.

## Cause

A latch that flips inside one long step (the clock-gate latch at ss_hot, a level-shifter latch at ff_cold) sends a Newton iterate to tens of volts, then kilovolts. The PSP models are loaded through OSDI and have no voltage limiting, so they return 1e100 A and then NaN, and ngspice starts every smaller retry from that NaN. The step then collapses. The node in the message is only the first unknown of the matrix. This was traced in plain ngspice on copies of the failing loop runs at ss_hot and ff_cold.

Tolerances, rshunt, method=trap, a damping resistor across the bond wire and a pMOS input decap each moved the failure or let one run through, because they only changed the trajectory. Without a cap on the step the figures are also wrong where a run does finish: at ss_cold the ripple read 46.7 mV against 36.0 mV with the cap, and the mean 1.3 mV high.

## Fix

- Every whole-converter and stage deck runs `.tran 0.5n T 0 50p`. A 50 ps ceiling ran 10 of 10 loop runs over corners, samples and loads that had stopped before, and moved the tt figures by 0.1 mV. It costs about 1.5 to 3 times the CPU time of an uncapped run.
- Later, for CPU time, the whole-converter decks whose figures are means, ripples, peaks and recovery times (loop, regulation, loadstep, enable_gap, vin_alone) moved to a 70 ps ceiling. On the loop deck at the four corners (signoff sim, extracted core) 70 ps gave the means of 50 ps within 0.05 mV, the ripple within 0.01 mV and the capacitance on vout within 0.01%, in 20 to 23% less time; the earlier comparison had passed 15 of 15 runs at 70 ps. The decks that time edges or hold violent events (stage, gate_edges, the model's stage and comparator decks, input_transient, input_short, noload, model_idle) keep 50 ps. So do the two core-rail ramps: with vcore ramped in 10 us at ff_cold, 70 ps let the shifters start switching at 0.92 V of vcore instead of 1.04 V and read a peak of 1.283 V against 1.246 V at 50 ps (plain ngspice on copies of the same signoff run), so in that deck, where the logic runs on a rail too low for clean edges, the figure depends on the step and 70 ps is not as sure. A 35 ps copy read 1.2462 V, with its peak in the regulated ripple at the end of the run, so 50 ps (1.2464 V) stands.
- The regulation bench no longer repeats a stopped run, and a stop fails the bench.
- The options that did not help are gone: itl1, rshunt, vntol and abstol from the configuration, reltol=1e-4 from the load-step and core-rail decks, and the 10 Ohm resistor across the bench's 1 nH bond wire.
