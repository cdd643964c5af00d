# Divider: fb wiring upsets the fast ratio on the drawn layout

## Failure
On the extracted divider, fb settles to 2.35% of its step 1 ns after a 1 ns step on vout at ss_cold and 2.49% at tt (benches/divider.sp, settle_error_pct_1ns), where the schematic gives 0.21% at ss_cold and the row divider_flat allows 1%. With an earlier bus layout, where the fb bus ran between the vout and t8 buses 0.4 um apart, it read 1.26% at ss_cold. The DC row divider_step is met at every corner (0.45 mV at most, ff_cold).

## Cause
The capacitive ratio at fb counts on 44 fF beside the array (cpar in cells/divider.sp), of which 5 fF is fb wire. The drawn fb carries 77.5 fF of wire capacitance: 19.5 fF to the four group nodes (the source and drain wires of the second-level switches run side by side through the channel), 18.8 fF to ground, 13.9 fF to the predecode and trim wires, 7.9 fF to vout, 5.7 fF to the array drivers and the rest to the ladder. Most of it sits on the ground side of the ratio, so fb settles low until the taps take over.

## Fix
Not done in the layout yet. The bus from the fb capacitors to the switches was moved onto a 2 um pitch between the vss and vout buses, which cut the total from 100 fF to 77.5 fF but removed the vout coupling that had balanced part of it. Two ways remain: raise cpar in cells/divider.sp to the extracted figure (CPAR in layout/core.py follows it, so LVS still matches), or shorten fb by placing the four second-level switches together next to the capacitors.
