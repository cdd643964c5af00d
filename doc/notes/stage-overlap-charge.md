# Overlap charge at the phase changes

## Measure

The stage bench saves the channel current (PSP `ids`) of S1, S2, S3, S3s and S4. For every pair of a phase-1 and a phase-2 switch, the smaller of the two currents flows through both at once, so its integral is the charge that the pair passes from vin to ground, from vin to vout, or round the flying capacitor. The six pairs are summed. Each phase change owns the time from halfway to the change before it to halfway to the change after it, and the post prints the largest charge of a change into phase 2, into phase 1, and of either (`overlap_max_pc`).

The row holds it to 0.1 pC. Every pulse draws 80 to 95 pC from vin on the stage bench, so 0.1 pC is about a tenth of a percent of the input charge, and it costs no more than a tenth of a point of efficiency. On a copy of the tt stage run with S4's pull-down cut from 16u to 2u (plain ngspice), g4 falls slowly through the NOR's trip, S2 turns on while S4 still conducts, the dead time into phase 1 reads -0.54 ns and the overlap charge 1.0 pC, ten times the bound.

## S3 request early

benches/stage_s3_early.sp runs the same chain with both S3 NORs fed from a second clock gate, non-overlap generator and shifter that run 0.55 ns ahead, so the S3 request leads the rest of phase 2 by 0.51 to 0.54 ns at the shifter outputs (s3_request_lead). The driver in that deck is a copy of cells/gate_driver.sp with the S3 NOR inputs on their own pin, and tests/test_figures.py fails when the copy differs from the cell in anything else. The inputs that moved stay on h2b as gate load, so that S4 and the phase-1 switches keep their timing. The interlock on s4 holds both S3 segments until S4 conducts, so S4 still leads by the same 0.5 to 1.0 ns, and neither the overlap charge nor the plate moves.

## Results

Stage benches with S4 at 450 um (schematic stage, extracted non-overlap and clock gate), `signoff sim signoff/halfrail.toml stage --corner C` and the same for `stage_s3_early`:

| Corner | Overlap, stage | Overlap, S3 early | S3 request lead | S4 lead, stage and S3 early | Shortest dead time, stage and S3 early |
|---|---|---|---|---|---|
| ff_cold | 3.1e-7 pC | 3.1e-7 pC | 0.569 ns | 0.521 and 0.521 ns | 0.418 and 0.421 ns |
| tt | 4.4e-6 pC | 4.4e-6 pC | 0.597 ns | 0.714 and 0.714 ns | 0.696 and 0.695 ns |
| ss_cold | 3.2e-9 pC | 3.1e-9 pC | 0.612 ns | 0.779 and 0.779 ns | 0.893 and 0.890 ns |
| ss_hot | 1.2e-4 pC | 1.2e-4 pC | 0.614 ns | 1.034 and 1.034 ns | 1.162 and 1.163 ns |

The rows of the S3-early deck can fail. On a copy of its first tt run with the s4 input of both S3 NORs tied off (plain ngspice), S3 led S4 by 0.74 ns, the plate fell to -0.353 V and the dead time read -0.08 ns, while the overlap charge stayed under its bound at 0.062 pC. So s4_before_s3_s3_early and plate_min_s3_early catch a lost interlock, and overlap_charge catches a late turn-off.

With S4 back at 900 um and its 40u/80u last stage (`signoff sim signoff/halfrail.toml stage stage_s3_early --corner ss_hot,ff_cold`), the overlap charge is 1.3e-4 pC at ss_hot and 5e-6 pC at ff_cold on both decks, the S3 request leads by 0.57 to 0.61 ns, S4 leads S3 by 0.52 to 1.05 ns, the dead time runs 0.405 to 1.292 ns and the plate stays above -0.146 V.
