# Comparator: delay on the drawn layout

## Failure
On the extracted comparator at its present sizes the delay for 5 mV of overdrive (benches/comparator.sp, delay_5mv_ns, signoff/comparator.toml) is 6.24 ns at ss_hot, 5.33 ns at ss_cold, 4.70 ns at tt and 3.78 ns at ff_cold, against 5 ns. The schematic with small wire estimates gave 4.25, 3.76, 3.21 and 2.62 ns.

## Cause
A probe of the ss_hot run (decision nodes saved from the extracted netlist) puts most of the delay in the decision stage:

| Step | pa - pb crosses | la - lb crosses | bo at mid-rail | pass at mid-rail |
|---|---|---|---|---|
| fb rising (skip) | 0.2 ns | 4.5 ns | 5.0 ns | 5.6 ns |
| fb falling (pass) | 0.2 ns | 4.3 ns | 5.7 ns | 6.3 ns |

The latch flips only once the preamplifier output has overcome the hysteresis, so the load on pa and pb and the decision tail current (XMT2, 14 uA) set most of it. The extracted wiring is:

| Net | Extracted (fF) | Aim (fF) |
|---|---|---|
| pa, pb | 14.7, 14.0 | 10 |
| la, lb | 9.5, 9.3 | 5 |
| bd, bo | 3.4, 3.1 | 3 |

On pa and pb most of it is the track across the interdigitated bleed loads (about 39 um) with their drain straps, and about 2.5 fF each of coupling to rd and to each other. On la and lb it is the drops of the 8-finger cross pair and the diode loads, and about 2.4 fF from la to lb.

## Fix
Not finished. The next steps are a shorter bleed and diode row on pa and pb, shared drops for the gate and drain of each cross-pair half, and more tail current in XMT2 and XMT3 within about 55 uA for the comparator at tt (48.5 uA now).
