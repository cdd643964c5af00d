# Divider: tap switch too slow to carry an edge to fb

## Failure
The first divider had its compensation capacitors only across the ladder, and fb followed the selected tap through its switch. A 25 mV step at an ideal tap, passed through a one-of-16 transmission-gate selector into 10 fF at fb, was still 49 to 59% short of its final value 1 ns after the edge at ss_cold (gates 1 to 8 um wide, schematic, ss, -40 C). The selector was nowhere near the 1% we need.

## Cause
The switch passes 0.6 V with 1.08 V on the gates, so both devices sit near threshold at ss_cold (about 76 kohm um for an n and p pair). fb carries the diffusion of all 16 switches, which grows with width as fast as the resistance falls, so the time constant stays above 1 ns at any size. A binary tree is worse, with four gates in series.

## Fix
fb now takes its fast ratio from capacitors of its own (vout to fb and fb to vss, about 1.6 pF in all), so no edge passes through a switch. A fixed pair in the tap ratio would leave a tail of about 4% at codes 0 and 15, because the tap ratio moves with the code, so a binary array of 1, 2, 4 and 8 units (4.1 fF each) sits on fb as well. Each array plate is driven to vout or vss by a small inverter supplied from vout, whose gates see the full rail. The array follows a straight line through 0.6 V / vout(c), within 0.07% of the tap ratio at every code. The switch now only settles the small difference between the two ratios.
