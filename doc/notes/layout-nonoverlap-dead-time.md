# Non-overlap generator: dead time grows on the drawn layout

## Failure
On the extracted non-overlap generator the gap from p1 falling to p2 rising (benches/phases.sp, dead_12_ns, clock gate from its schematic) is 1.73 ns at ss_hot, 1.45 ns at ss_cold, 1.05 ns at tt and 0.68 ns at ff_cold. The schematic gives 0.90, 0.77, 0.57 and 0.38 ns. The row phase_dead_time (at least 0.3 ns) is met. The stage's dead_time_max (1.5 ns at the switch gates) was not run with this layout, but the schematic stage read 1.26 ns at ss_hot, and 0.83 ns more would exceed it. The first placement, with the dead-time delays at the outer ends of the block, gave 2.00 ns at ss_hot.

## Cause
The dead time is set by the slow edges of e1, f1, e2 and f2 (0.7 um devices) and by the NOR outputs n1 and n2. The schematic carries no wire on them. The drawn layout puts 3.4 to 7.8 fF on the delay nodes and about 9 fF on n1 and n2, where their gate loads are 1 to 2 fF.

## Fix
Each dead-time delay now sits beside the centre, next to the NOR of the other phase that it blocks, and nets of the two mirrored halves share a track level. That brought ss_hot from 2.00 to 1.73 ns. The rest needs the delay devices sized with wire loads of this size; the drawn layout follows the new device table.
