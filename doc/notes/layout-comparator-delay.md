# Comparator: delay on the drawn layout

## Failure
On the extracted comparator the delay for 5 mV of overdrive (benches/comparator.sp, delay_5mv_ns, signoff/comparator.toml) is 6.81 ns at ss_cold, 7.20 ns at ss_hot, 5.31 ns at tt and 4.12 ns at ff_cold, against 5 ns. The first drawn core, a single row pair, gave 10.20, 8.70, 6.18 and 4.76 ns.

## Cause
The delay at the slow corners is set by the decision nodes (la, lb) and the buffer nodes (bd, bo), which are charged by a few microamperes, and by the preamplifier outputs (pa, pb). The schematic carries only estimates on these nodes (2 fF on pa and la, 1.5 fF on bd and bo). The single row pair put 20 to 25 fF on pa and pb, about 10 fF on la and lb and 4.5 to 5 fF on bd and bo.

## Fix
The comparator is now four row pairs stacked (preamplifier and bias, decision stage, buffer and inverter, bias monitor), each mirrored over its neighbour so they share a rail. A net that crosses between two stages climbs on Metal4 at an x clear of the pMOS wires. The bleed loads are interdigitated ABAB about the diode loads so that pa and pb run the same length, and the tracks of each pair are kept apart by an empty level. Extracted wiring is now:

| Net | Extracted (fF) | Target (fF) |
|---|---|---|
| pa, pb | 15.9, 16.4 | 8 |
| la, lb | 8.2, 8.1 | 4 |
| bd, bo | 3.3, 2.5 | 3 |

The remaining wire on pa and pb is mostly the track across the bleed loads (20 pMOS fingers of 1 um at l = 1 um) and its coupling to vss. The rest of the delay must come from the comparator sized with wire loads of this size, or from a shorter bleed load (wider fingers), which changes the schematic.
