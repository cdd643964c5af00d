# Comparator: delay on the drawn layout

## Failure
On the extracted comparator the delay for 5 mV of overdrive (benches/comparator.sp, delay_5mv_ns) is 10.20 ns at ss_cold, 8.70 ns at ss_hot, 6.18 ns at tt and 4.76 ns at ff_cold, against 5 ns. The schematic gives 4.74 ns at ss_cold and 2.97 ns at tt. The first placement, with one track order for the whole block, gave 18.1 ns at ss_cold.

## Cause
The schematic carries no wire capacitance, and the delay at ss_cold is set by the decision nodes (la, lb) and the buffer nodes (bd, bo), which are charged by a few microamperes. The drawn layout puts 4.5 to 5 fF on bd and bo, 9.5 to 10 fF on la and lb and 20 to 25 fF on pa and pb. Moving the buffer node bo from 3.9 fF to 4.6 fF alone added 0.6 ns at ss_cold. The first placement spread the decision and buffer nets over the whole block, at 20 fF on la and 12 fF on bd.

## Fix
The devices are now placed in groups (bias and preamplifier, decision stage under its loads, buffer, bias monitor), so that every signal net stays inside one or two groups, and the tracks of each differential pair are kept apart by a DC net or an empty level. That brought the delay from 18.1 ns to 10.2 ns at ss_cold. The rest needs the comparator sized with wire loads of this size on its inner nodes; the drawn layout is then updated from the new device table.
