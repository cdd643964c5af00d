# Comparator: preamplifier gain from size ratios

## Failure
The 40 fitted hysteresis values of the population ran from 2.81 to 6.21 mV, one sample under 3 mV and one over 6 mV. The preamplifier's diode loads (XM3, XM4) carried only the 0.5 uA left between half of the 15 uA tail and the 7 uA bleeds, so a 1 % error in the bleed moved the diode current, the preamplifier gain and the hysteresis at fb by about 14 %.

## Cause
We split the spread of the old cell by mismatch group (schematic, benches/model_comparator.sp at tt, ngspice seeds 1 to 16 on the kit's mismatch library, mm_ok=0 on the devices outside the group, 12 seeds for each group):

| Mismatch on | Standard deviation of the hysteresis | Range |
|---|---|---|
| every device | 0.53 mV | 3.44 to 5.41 mV |
| bias mirrors, bleeds and bleed reference | 0.26 mV | 3.80 to 4.66 mV |
| decision stage (XMT2, XM7 to XM12) | 0.82 mV | 2.92 to 5.64 mV |

The groups change the draws of the devices that keep their mismatch, so they compare only as populations (see comparator-hysteresis-corners.md). The bleed was one part of the spread. The larger part comes from the decision stage, whose trip points follow the ratio of each 0.13 um cross-coupled load to its diode (about 6.9 mV of threshold mismatch between them).

## Attempt
The preamplifier gain was made to rest on two size ratios instead of a small difference of currents:
- The bleeds take 5 of the 6.5 uA in each branch (XMR1 five fingers against XMT1 thirteen), so 1.5 uA stays in the loads, and a 1 % error in a bleed moves the gain by about 3 %.
- Each load is a diode (XM3, four 0.4u/0.3u fingers) with a cross-coupled device of two of the same fingers (XM5) beside it. With b = 0.5 the loads' conductance falls to (1 - b)/(1 + b) of that of one diode carrying the whole 1.5 uA, and b is a finger count.
- The tail is 13 uA and the bleed reference 5 uA, which frees 3 uA. The decision-stage tail (XMT2) takes 6 uA more, 20 uA, for the slew of la and lb.
- In the layout the bleeds, the bleed reference and the loads are common-centroid about the centre tap, each group between dummies of its own finger.

Gain of the preamplifier (schematic, DC operating point): 7.61 at tt, 6.57 at ss_hot, 7.74 at ss_cold, 8.64 at ff_cold. The old cell gave 6.98, 5.98, 7.27 and 7.74.

The whole cell on the same 16 seeds gives 3.89 to 5.39 mV (mean 4.52 mV, standard deviation 0.40 mV), against 3.44 to 5.41 mV (0.53 mV) before. In the scratch cell the new loads were listed last, so each seed drew the same values for the devices the two cells share.

## Tried and not kept
Both on the schematic with the model fit's comparator deck at tt, on earlier steps of the new preamplifier with a 15 uA tail:
- Decision loads XM9 to XM12 at 0.2 um instead of 0.13 um: 0.31 mV on the same seeds, but the delay at tt rose from 2.80 to 3.15 ns on the schematic.
- A larger cross-coupled ratio in the decision stage (2.46) with a preamplifier gain of 8.9: 5.55 mV and 3.73 ns, against 4.29 mV and 2.76 ns for the old cell.

## Population
The population bench (signoff sim of signoff/halfrail.toml population at tt, extracted comparator) read 3.73 to 5.95 mV on 12 of its 40 samples on the first drawing (commit 40bb620, mean 4.63 mV, standard deviation 0.73 mV), and 3.25 to 6.00 mV on 8 samples on the final drawing, whose sample 4 gave 6.002 mV. The draws move with the drawing (layout-comparator-samples.md). That is wider than the 0.40 mV of the schematic seeds above, and the old cell's 40 samples in CI read 2.81 to 6.21 mV, so on the drawn block the gain change alone does not bring the spread inside 3 to 6 mV. The extracted netlist has one device a finger, each with its own mismatch draw, so its spread need not match the schematic's. We did not find which group widens it. The rows population_hysteresis_min and population_hysteresis_max stand in signoff/pending until the decision stage's share comes down.

## Not kept
The redesigned cell (branch commit 844d24a) was not merged. On the drawn block it gave no narrower spread than the old cell, it was slower at both slow corners (5.96 ns at ss_hot against 5.88 ns, and 5.24 ns at ss_cold, which the old cell meets at 4.94 ns), and the split above puts the larger part of the spread in the decision stage, which it leaves as it was. The next attempt must take the decision stage's threshold mismatch down (longer or wider cross-coupled loads, with the delay bought back elsewhere) and be judged on the population's 40 extracted samples.
