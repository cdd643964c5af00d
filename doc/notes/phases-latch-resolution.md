# Clock-gate latch resolves too slowly at ss_cold

## Symptom

In the first clock gate, the latch closed about 95 ps after the clock crossed mid-rail and the AND opened (ckd) only 50 ps later. A bisection of the pass edge against the rising clock edge (a scratch ngspice deck of clock_gate and nonoverlap with 60 fF loads, not kept in the project) then showed gck rising up to 0.35 ns late at tt and 1.4 ns late at ss_cold. The latch was a clocked-inverter loop of 0.13 um devices, and its regeneration time constant came out near 200 ps at ss_cold.

## Cause

At ss_cold on 1.08 V, a 0.13 um inverter at its switching point carries only 0.72 uA (0.5/1.0 um), against 10 uA at tt, because short lv devices have the higher threshold. Both devices of the loop sit in weak inversion at the metastable point, so gm/C is small. The stacked clocked devices of the feedback inverter made it weaker still.

## Fix

- The delay from the latch closing to ckd rising is now about 0.3 ns at tt and ss_cold (two long-channel stages, 0.4 um and 0.8 um).
- The latch is a loop of two plain inverters with 0.25 um channels, written from both sides through transmission gates. A 0.25 um inverter carries 2.4 uA at its switching point at ss_cold, about three times the 0.13 um one.
- The same bisection now gives a time constant of about 130 ps at ss_cold and 60 ps at tt. Both are rough, read from a handful of bisection steps.

## What remains

The window is only two to three time constants at ss_cold, so a pass or en edge within a few picoseconds of the balance point still delays gck. With the filter of phases-partial-gck.md the late gck is full-swing and monotonic, and it only shortens phase 1. A delay long enough to leave a phase 1 shorter than 1 ns needs about 11 ns of resolution, some 85 time constants at ss_cold, so we treat it as never occurring. A sense-amplifier decision stage would cut the time constant further, but it changes the latch that the architecture describes.
