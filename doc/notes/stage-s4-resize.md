# S4 resized for efficiency at typical

## Why

At 3.3 V and 5 mA the converter lost about 0.9 mW of its 9.4 mW to gate charge, and S4 at 900 um held about 37 % of the switched gate. S4 was sized for the bottom-plate excursion before the 160 um start-up segment existed. Phase 2 has resistance to spare at ss_hot (about 15 Ohm against 24 Ohm in phase 1), so S4 can grow in resistance without moving the output resistance much. The efficiency at tt was 63.65 % in the CI run of cc42177, against the 65 % goal.

## What was tried

Each line is the stage bench (schematic stage, extracted non-overlap and clock gate) or the regulation bench (extracted core, schematic stage), with the detector tail already at 1 uA.

| S4, last driver stage (n/p) | stage_rout ss_hot | Dead time into phase 1, ss_hot and ff_cold | Plate, stage ss_hot | Input charge a pulse, ss_hot | Efficiency tt | Plate at start-up, tt |
|---|---|---|---|---|---|---|
| 900 um, 40u/80u (before) | 41.15 Ohm | 1.267 and 0.405 ns | -0.146 V | 83.5 pC | 63.65 % (CI) | not run |
| 600 um, 30u/60u | 41.40 Ohm | 1.405 and 0.465 ns | -0.120 V | 81.2 pC | 64.53 % | -0.186 V |
| 450 um, 20u/40u | 41.74 Ohm | 1.458 ns at ss_hot | -0.099 V | 79.8 pC | not run | not run |
| 450 um, 14u/40u | 41.71 Ohm | 1.302 and 0.378 ns | -0.087 V | 79.8 pC | not run | not run |
| 450 um, 16u/40u (kept) | 41.72 Ohm | 1.369 and 0.418 ns | -0.092 V | 79.8 pC | 65.03 % | -0.249 V |

A smaller S4 turns off sooner after the phase-2 request falls, while S1 and S2 still wait for the phase-1 request, so the dead time into phase 1 grows at every corner. The last stage's pull-down sets it. 16u puts the shortest dead time (ff_cold) back above the 0.405 ns it had, and leaves 0.13 ns under the 1.5 ns limit at ss_hot. The pull-up stays at 40u, so S4 still leads S3 by 0.52 to 1.03 ns.

The plate on the stage bench improves as S4 shrinks, because there the minimum comes from the charge that S2's gate couples into cb as it turns off. The plate on the first pulses of a start-up is different. There Cfly holds nearly all of vin, vout is near 0 V, and the phase-2 current returns through S4 against the start-up segment alone, so the excursion grows with S4's resistance.

## Result and what was traded

S4 is 450 um with a 16u/40u last stage. The efficiency at tt is 65.03 % (regulation bench, extracted core), which meets the goal by 0.03 points. Against the 600 um run, the trim code (6), the means at tt (1.1961 to 1.2027 V) and the start-up time (0.774 us) moved by at most 0.2 mV and 5 ns, and ripple at 5 mA is 53.0 mV.

- The efficiency rises at every corner run: 64.17 % at ss_hot (62.7 % in CI), 64.92 % at ss_cold and 65.12 % at ff_cold. The trimmed means stay at 1.1955 to 1.2084 V (ss_hot), 1.1953 to 1.2062 V (ss_cold) and 1.1980 to 1.2112 V (ff_cold), start-up takes 0.68 to 1.15 us with a peak of at most 1.229 V, and ripple is at most 51.4 mV (ff_cold).
- The start-up plate is the price. The regulation bench gives -0.249 V at tt, -0.235 V at ss_hot, -0.177 V at ss_cold and -0.286 V at ff_cold, so plate_min_startup keeps 14 mV of margin at ff_cold, where it had 141 mV (worst -0.159 V at ss_cold in CI). A short run of the stage deck with ok held low and every node starting at 0 V (plain ngspice on copies of the stage runs, 0.4 us) read -0.248 V at tt and -0.254 V at ff_cold, so it serves for a quick look but reads 32 mV kind at ff_cold. S4 at 600 um with a 30u/60u last stage is the fallback if this margin is judged too thin: 64.53 % at tt and -0.186 V on the plate at tt, its other corners not run.
- The same start-up excursion adds to the voltage from S4's gate to its drain. input_startup_device_peak reads 3.892 V at ff_cold (S4), where it read 3.83 V, and input_short_device_peak 3.873 V, both against 3.99 V. The input peaks themselves are 3.689 and 3.691 V, as before.
- stage_rout at ss_hot rises by 0.57 Ohm to 41.72 Ohm (18.28 Ohm of margin).
- dead_time_max at ss_hot keeps 0.13 ns of margin, where it had 0.21 ns on the same threshold rule.

## Not kept

The 450 um stage met the efficiency goal by 0.03 points, a goal that gates nothing, and took the start-up plate at ff_cold to 14 mV inside the -0.3 V row, where the drains of S2 and S4 start to forward-bias. That trade was not taken: S4 is back at 900 um with its 40u/80u last stage, so the efficiency at tt stays at about 63.7 % against the 65 % goal, and the plate keeps its 0.14 V of margin. A smaller S4 needs a start-up path whose first pulses do not return through S4 against the start-up segment alone. The stage bench rows of this note's other changes (start check, S2 against cb, overlap charge, S3-early variant) were rerun with 900 um.
