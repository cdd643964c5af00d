# Comparator: delay on the drawn layout

## Failure
On the first drawn comparator the delay for 5 mV of overdrive (benches/comparator.sp, delay_5mv_ns, signoff/comparator.toml) was 6.24 ns at ss_hot, 5.33 ns at ss_cold, 4.70 ns at tt and 3.78 ns at ff_cold on the C-only extraction, against 5 ns. The schematic with small wire estimates gave 4.25, 3.76, 3.21 and 2.62 ns.

## Cause
A probe of the extracted ss_hot run shows where the time goes on the pass step:

| Step | pa - pb near its peak | la - lb crosses | pass at mid-rail |
|---|---|---|---|
| first layout | 3.5 ns | 4.3 ns | 6.2 ns |

The decision stage is slew-limited, not regeneration-limited. With la high, the cross-coupled load XM11 carries the whole XM7 current, and its short channel raises that current as la falls. So la falls at only about 70 mV/ns until lb starts to move, and the excess current that drives it is set by the decision input pair's gm times the preamplifier overdrive (about 30 mV at pa - pb). The preamplifier itself settles with a time constant of about 1.5 ns into its wire.

Sensitivities from the extracted ss_hot netlist, edited by hand (scratch runs, not signoff):

| Change | delay_5mv_ns at ss_hot |
|---|---|
| none | 6.24 |
| every wire capacitor on pa and pb removed (14.5 fF) | 5.36 |
| every wire capacitor on la and lb removed (9.4 fF) | 4.67 |
| XMT2 tail 14 to 20 uA (current 43.1 to 48.6 uA, hysteresis 4.57 to 5.03 mV) | 5.85 |
| XMT3 width doubled (current 43.1 to 44.6 uA) | 5.97 |

## Changes
- The bleed loads XMC1, XMC2 and the bleed reference XMR3 are two fingers of 1.75 um instead of seven of 0.5 um, same W and L. The interdigitated bleed row is much shorter, and pa and pb fall from 14.7 and 14.0 fF to 12.4 and 11.6 fF.
- XMT3 is 0.9 um wide (was 0.45 um), which speeds the bo edge for about 4 uA at tt.

We also drew the decision loads with half the fingers (XM9 and XM10 two fingers of 0.6 um, XM11 and XM12 four of 0.59 um). That took la and lb to 7.8 fF and the delay to 5.59 ns at ss_hot, 4.61 at ss_cold, 4.26 at tt and 3.45 at ff_cold. On the three mismatch samples at tt, though, sample 2 gave 2.32 mV of hysteresis (below 3 mV) and sample 1 stopped with "Timestep too small" in the triangle run, so that change was taken back.

## Result
Extracted layout, signoff run of signoff/comparator.toml (DRC clean, LVS match, 4892 um2):

| Corner | delay_5mv_ns | hysteresis_mv | current_ua |
|---|---|---|---|
| tt | 4.50 | 4.08 | 52.6 |
| ss_hot | 5.88 | 4.71 | 44.6 |
| ss_cold | 4.94 | 4.11 | 40.9 |
| ff_cold | 3.66 | 3.78 | 70.4 |

Mismatch samples at tt (signoff sim of signoff/halfrail.toml, extracted): hysteresis 5.47, 3.87 and 4.48 mV, delay 4.82, 4.43 and 4.59 ns. Sample 1 keeps only 0.53 mV of margin to 6 mV. Noise at ss_hot (comparator_noise, extracted) is 0.295 mV against 0.3 mV.

Further scratch runs on the extracted ss_hot netlist of this layout (5.88 ns) show that the decision input pair is already near its best size:

| Change | delay_5mv_ns | hysteresis_mv | current_ua |
|---|---|---|---|
| none | 5.88 | 4.71 | 44.6 |
| XM7 and XM8 twice as wide | 6.37 | 3.49 | 44.7 |
| XM7 and XM8 half as wide | 6.10 | 6.69 | 44.5 |
| XMT3 1.35 um | 5.80 | 4.71 | 45.7 |

Two more layouts were run through signoff/comparator.toml and the mismatch samples, and neither was kept:

| Layout | ss_hot | ss_cold | tt | ff_cold | la, lb (fF) | Hysteresis on samples 1 to 3 at tt (mV) |
|---|---|---|---|---|---|---|
| la and lb tracks one pitch further apart | 5.80 | 4.88 | 4.44 | 3.61 | 9.2, 9.1 | 3.29, 4.09, 2.89 |
| same, with the halved decision loads and XM14 beside XM13 | 5.58 | 4.73 | 4.24 | 3.42 | 7.7, 7.5 | 4.70, 2.25, 4.06 |

Removing only the la to lb coupling (2.35 fF) from the extracted ss_hot netlist gave 5.27 ns, so that coupling costs about twice its share. The wider track spacing took it only to 1.91 fF, because most of it lies in the cross pair itself. Moving XM14 beside XM13 added about 1 fF to bd and bo.

The delay still misses 5 ns at ss_hot by 0.88 ns. Tail current alone cannot close it within about 55 uA at tt. Every layout change we tried (halved decision loads, wider la and lb spacing, XMT3 and XMT2 current) together would reach about 5.3 ns, so the decision stage needs a smaller la swing or less capacitance in the cross pair itself. The hysteresis spread also has to shrink first, because the three samples move by up to 1.5 mV with layout changes that leave the devices alone (layout-comparator-samples.md).

## Scaled decision stage (not kept)
We scaled the decision stage by 1.5: XMT2 21 uA (pieces of 4, 5, 5, 3 and 4 fingers, the last two beside XMR1 and XMB), XM7 and XM8 4.5 um in two fingers, XM9 and XM10 1.8 um in two fingers, XM11 and XM12 3.54 um in four fingers (0.89 and 0.88 um). The buffer got 0.2 um XM13 and XM14, a 1.1 um XMT3 and a 1.2 um XM18. Extracted layout, signoff run of signoff/comparator.toml (DRC clean, LVS match, 5993 um2):

| Corner | delay_5mv_ns | hysteresis_mv | current_ua |
|---|---|---|---|
| tt | 4.08 | 3.92 | 60.7 |
| ss_hot | 5.32 | 4.57 | 51.7 |
| ss_cold | 4.67 | 4.08 | 47.5 |
| ff_cold | 3.27 | 3.62 | 80.7 |

Startup was met at every corner (0.094 us at ss_cold at the first step of this series). la and lb carry 8.3 and 8.4 fF of wire, la to lb 1.94 fF. The mismatch samples and the noise run were not done, so the committed design stays.

Intermediate steps on the same flow, ss_hot: the scaled stage with three- and six-finger loads gave 5.64 ns (la and lb 9.4 fF), and the two- and four-finger loads 5.51 ns (8.3 fF).

A probe of the first step at ss_hot (pass edge) shows where the time goes. pa - pb reaches 20 mV in 1 ns, la then falls at about 68 mV/ns from 0.845 V and meets lb at 3.98 ns, bd meets bo at 5.12 ns and pass reaches mid-rail at 5.64 ns. Scratch runs on that extracted netlist:

| Change | delay_5mv_ns at ss_hot |
|---|---|
| none | 5.64 |
| every wire capacitor on la and lb removed | 4.55 |
| every wire capacitor on bd and bo removed | 5.19 |
| XM9 to XM12 at 0.2 um | 6.25 (hysteresis 5.15 mV) |
| XM18 twice as wide | 5.57 |
| XM13 and XM14 twice as wide | 5.66 |

And on the two- and four-finger layout (5.51 ns): XM13 and XM14 at 0.2 um 5.43 ns, XM7 and XM8 1.3 times as wide 5.70 ns, 0.75 times 5.43 ns with 5.36 mV of hysteresis.

Scaling gains only about 0.35 ns because the excess current that slews la is set by the preamplifier overdrive times the decision pair's gm, and both scale with the devices' own capacitance. Only the wire share improves. To reach 5 ns, la and lb must fall to about 4 fF of wire, or the preamplifier gain must rise so that the same 5 mV gives more slewing current.

## Fourth attempt: preamplifier gain from size ratios (not kept)
The preamplifier was redesigned for the hysteresis spread (comparator-preamp-ratio-gain.md): 13 uA tail, 5 uA bleeds, diode and cross-coupled loads at b = 0.5, and the decision-stage tail at 20 uA. The preamplifier gain at ss_hot rose from 5.98 to 6.57 (schematic). The bleeds, the bleed reference and the loads are drawn common-centroid about the centre tap, with dummies. The first drawing of it put the decision-stage tail in five pieces of four fingers and came to 6113 um2, with 5.99 ns at ss_hot. With the tail in four pieces of five fingers the block is back to 4847 um2. Extracted layout, signoff run of signoff/comparator.toml on that drawing (DRC clean, LVS match, 1 ns step ceiling in the bench):

| Corner | delay_5mv_ns | hysteresis_mv | current_ua | start-up |
|---|---|---|---|---|
| tt | 4.58 | 4.31 | 53.7 | 0.090 us |
| ss_hot | 5.96 | 4.94 | 45.8 | 0.089 us |
| ss_cold | 5.24 | 4.05 | 40.0 | 0.095 us |
| ff_cold | 3.73 | 3.91 | 71.7 | 0.089 us |

On the schematic the new cell is as fast as the old one at ss_hot (3.53 against 3.57 ns on the model fit's comparator deck), but the drawn block is slower. The common-centroid row is longer, and the cross-coupled loads take pa and pb to four more gates, so pa and pb carry 16.5 and 15.2 fF of extracted capacitance against 12.4 and 11.6 fF, and la and lb 9.4 fF each. At about 0.06 ns a femtofarad (the sensitivity of the first layout) that costs about 0.25 ns, more than the larger tail and gain gave back. ss_cold now misses 5 ns as well. On the first drawing three mismatch samples at ss_hot (signoff sim of signoff/halfrail.toml) gave 5.73 to 6.00 ns and 4.01 to 4.74 mV, and 40 samples at ss_cold 4.97 to 5.89 ns (doc/crossings.rst).

The delay still needs less wire on la, lb, pa and pb, or a decision stage that slews faster for the same overdrive. The hysteresis spread no longer blocks a change of the decision stage at tt, but its larger part now comes from that stage, so any change there must be checked on the population.

The fourth attempt was not kept (comparator-preamp-ratio-gain.md): it was slower at ss_hot and at ss_cold and did not narrow the population's spread on the drawn block, so the second drawn layout stays, at 5.88 ns at ss_hot.

## Fifth attempt: hysteresis from a steered current (kept)
The decision stage no longer latches, and the hysteresis comes from a current that the output steers into the preamplifier (comparator-hysteresis-current.md). la no longer has to pull against a cross-coupled load that carries the whole branch current, so the slew limit above is gone, and la and lb carry 8.2 fF of wire on the first drawing of it, against 9.4 fF. The first drawing met 5 ns at ss_hot (4.98 ns) but took 5.39 ns at ss_cold, where la and lb sit near 0.47 V and starve the buffer. Wider decision loads and a buffer of twice the width brought ss_cold to 4.69 ns. The figures of the kept drawing are in comparator-hysteresis-current.md.
