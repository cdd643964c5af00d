# Divider: fb wiring upsets the fast ratio on the drawn layout

## Failure
On the extracted divider, fb settled to 2.35% of its step 1 ns after a 1 ns step on vout at ss_cold and 2.49% at tt (benches/divider.sp, settle_error_pct_1ns), against 1% for divider_flat. The schematic gives 0.21% at ss_cold.

## Cause
The capacitive ratio at fb counted on 44 fF beside the array (cpar in cells/divider.sp), of which 5 fF was fb wire. The drawn fb carries 77.7 fF of wire: 18.9 fF to vss, 19.5 fF to the four group nodes, about 15 fF to the predecode, trim and array-driver wires, 8.0 fF to vout and the rest to the ladder. The group nodes and the ladder follow the taps, so they hardly move the ratio, but the wire to vss and to the static select lines sits on the ground side of it.

## Fix
cpar is raised to 80 fF in cells/divider.sp, and CPAR in layout/core.py follows it, so cdown shrinks by 36 fF and LVS still matches. 80 fF is the comparator input, the diffusion of the second-level switches and the drawn fb wire to vss and the select lines, less its share towards vout. Extracted, divider_flat (signoff/divider.toml) now reads:

| Corner | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| settle_error_pct_1ns | 0.46 | 0.60 | 0.27 | 0.55 |

A change to the fb wiring must be followed by cpar. The schematic with the new cpar has not been run on its own.
