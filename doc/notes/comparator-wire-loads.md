# Comparator: delay with wire estimates at ss_cold

## Failure
With the wire estimates on every internal node (1 to 3 fF, cells/comparator.sp), the delay for 5 mV of overdrive at ss_cold on 1.08 V rose from 4.74 ns to 5.90 ns against the 5 ns row. A scratch deck that timed each stage of the skip step gave 2.4 ns from fb to the latch crossing, 2.4 ns in the output buffer and 1.1 ns in the output inverter.

## Cause
The buffer output rises only through the mirror copy of the self-biased tail, which at ss_cold is a small current, and the added 1.5 fF on bo and bd slowed that edge most. The latch nodes carry 2 fF each on top of their device capacitance.

## Fix
- The buffer mirror output (XM16) is twice the diode, so bo rises on twice the tail current. The buffer then takes 1.6 ns.
- The preamplifier gain went from about 4 to about 6 (see comparator-hysteresis-mismatch.md), which gives the latch a larger overdrive.
- The delay at ss_cold is now 4.76 ns (scratch deck) with the estimates. This meets the 5 ns row but not the 4.0 ns that leaves room for the drawn core. Raising the decision-stage tail or its load length traded delay against the hysteresis spread and did not reach 4.0 ns within the current budget.
