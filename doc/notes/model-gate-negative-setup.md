# Model gate deck after the sense-amplifier clock gate

## Symptom

With the sense-amplifier clock gate, the model bench and the population stopped in their gate fit: "the late fall or a lead of 0 did not pass the pulse, or 4 ns did not block it" (signoff sim of the model bench at ss_hot and of the population at tt, two samples).

## Cause

benches/model_gate.sp bisected the time by which pass must fall ahead of the clock edge to drop the cycle, between a lead of 0 (pass falling at the edge, which the old latch still passed) and 4 ns. The sense amplifier samples for about 0.2 ns after the edge, so pass falling at the edge already drops the cycle. The boundary lies after the edge, and the setup is negative.

## Fix

The bracket now runs from a fall 2 ns after the edge to one 4 ns ahead of it, halved ten times to 6 ps. The fitted setup is -0.20 ns at tt, -0.33 ns at ss_cold and -0.34 ns at ss_hot, with clk to gck 1.14, 1.56 and 1.82 ns. The model samples pass at setup plus that delay ahead of gck, which stays positive, so halfrail/fit.py needed no change.

## Knife edge at ss_cold, 1 mA

The model bench at ss_cold with the new clock gate and the old comparator then read a 1 mA ripple error of 86 %. The transistor loop gave single pulses 0.2 us apart (20.0 mV), and the model gave pairs (37.3 mV). On the transistors, pass fell 23.3 ns after a pulse's gck. The next sampling instant was only about 0.2 ns later, so the second pulse of a pair was just dropped. The model's comparator turned off 0.8 ns later, 24.1 ns after gck, and kept the pair. Moved 0.4 ns later by hand, the model's sampling point gave single pulses as well (19.5 mV, 1.2065 V against 1.2056 V). This point sits on a knife edge between one and two pulses a burst, so the row can flip on a fraction of a nanosecond of comparator turn-off. With the steered-hysteresis comparator the CI run of e7cf130 reads 5.3 % there. How far that run sits from the edge was not measured.
