# Non-overlap generator: dead time grows on the drawn layout

## Failure
On the first drawn non-overlap generator the gap from p1 falling to p2 rising (benches/phases.sp, dead_12_ns, clock gate from its schematic) was 1.73 ns at ss_hot, against 0.90 ns on the schematic. The stage's longest dead time (1.5 ns at the switch gates, 1.26 ns on the schematic) would have failed with it.

## Cause
The dead time is set by the slow edges of e1, f1, e2 and f2 and by the NOR outputs n1 and n2. The single row pair put 3.4 to 7.8 fF on the delay nodes and about 9 fF on n1 and n2.

## Fix
Each phase is now a row pair of its own, the phase 2 pair mirrored over the phase 1 pair about the shared vcore rail. In each pair the delay sits left of its NOR with a 2.4 um gap between them, so the cross-coupled f1 and f2 climb straight on Metal4 to the other phase's NOR. With the delay devices at l = 0.45 um, the extracted dead time (signoff/nonoverlap.toml) is:

| Corner | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| dead_12_ns | 0.66 | 1.07 | 0.96 | 0.43 |

Extracted wiring is 5.7 fF on n1 and n2, 2.1 fF on e1 and e2, 4.1 fF on f1 and 4.5 fF on f2, against 3 fF. Most of n1 is its seven vias and the coupling of its track to a1 and k1. The stage bench (dead_time_max) has not been run with this layout.
