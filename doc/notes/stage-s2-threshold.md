# S2 judged against vout on entry into phase 1

## Symptom

The stage post judged S2 on at vout + 0.9 V. On entry into phase 1 S2's lower terminal is the bottom plate, which S4 has just released at -0.03 to -0.06 V, so S2 conducts about 1.2 V of gate earlier than the bench counted. The shortest dead time, which is the change into phase 1 at ff_cold, read 0.51 ns by the old rule and is really 0.37 to 0.44 ns.

## Fix

Each switch is now judged from the terminal that acts as its source at that moment:

| Switch | Conducts when |
|---|---|
| S1 | g1 below max(vin, ct) - 0.5 V |
| S2 | g2 above min(vout, cb) + 0.9 V |
| S3, S3s | g3 above min(vout, ct) + 0.9 V |
| S4 | g4 above min(0, cb) + 0.4 V |

The stage table now carries ct. Only S2 moves in practice, because ct stays above vout and cb is below ground only while S4 conducts.

## Result

Stage bench, schematic stage with the extracted non-overlap and clock gate, S4 still at 900 um:

| Corner | Dead time into phase 1 | Into phase 2 |
|---|---|---|
| ff_cold | 0.405 ns | 0.52 ns |
| tt | 0.704 ns | 0.79 ns |
| ss_cold | 1.017 ns | 1.00 ns |
| ss_hot | 1.267 ns | 1.29 ns |

dead_time_min now holds 0.105 ns of margin at ff_cold, against 0.14 ns by the old rule.

With S4 at 450 um the shortest dead time is 0.418 ns at ff_cold and the longest 1.369 ns at ss_hot (doc/notes/stage-s4-resize.md).
