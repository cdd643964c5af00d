# Dead time with wire estimates at ss_hot

## Failure
With the wire estimates in the clock gate and the non-overlap generator, the stage bench gave a longest dead time at the switch gates of 1.43 ns at ss_hot, against 1.5 ns and our 1.25 ns target. phases gave 1.20 ns between p1 falling and p2 rising.

## Cause
The two slow devices of each delay cell (0.7 um channels) now charge 1.5 to 3 fF more on e1, f1, e2 and f2, and the long pMOS loses most at 105 C.

## Fix
The slow devices now have 0.45 um channels. The stage bench (schematic, with the estimates) gives:

| Corner | Shortest dead time | Longest dead time | S4 lead |
|---|---|---|---|
| ss_hot | 1.14 ns | 1.255 ns | 1.00 ns |
| ff_cold | 0.40 ns | 0.54 ns | 0.49 ns |

The longest dead time misses our 1.25 ns target by 5 ps. Going from 0.5 to 0.45 um moved it by only 8 ps, because most of what remains is the interlock in the gate driver. At 0.55 um, phases gave 1.03 ns at ss_hot and 0.45 ns at ff_cold between p1 falling and p2 rising.
