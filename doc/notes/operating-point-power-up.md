# Operating points lost with the sense-amplifier clock gate

## Symptom

With the sense-amplifier clock gate merged, the regulation bench's trim read at ss_cold (25 C, 3.3 V, ss devices) stopped with "Transient op started" (`signoff sim signoff/halfrail.toml regulation --corner ss_cold,tt --samples 0`). We then ran the operating point alone of every deck that starts from one (loop, enable_gap, loadstep, noload, stage, stage_s3_early, vin_alone, model_stage, model_idle, the trim read and the 5 mA loop, and the regulation bench's sample run), at the four corners and on three mismatch samples at tt. These were plain ngspice runs of the decks as the benches build them, with tstop at 2 ns, on the extracted core. Each core was checked this way:

| Core | Decks that fell back to a transient operating point |
|---|---|
| before this change (transmission-gate latch, latched comparator) | enable_gap, loadstep and noload on sample 1 only, which no row runs |
| sense-amplifier clock gate, latched comparator | enable_gap, loadstep and noload at tt; trim read at ss_hot and ss_cold; stage at ff_cold |
| sense-amplifier clock gate and steered-hysteresis comparator (kept) | model_idle at ss_cold and ff_cold; stage at ff_cold |

In a full run the stage deck at ff_cold then failed outright ("Transient op failed, timestep too small").

## Cause

This is the failure of doc/notes/regulation-ss-cold-operating-point.md and operating-point-fallback.md. Gmin and source stepping both fail on the converter at rest. Which decks fail depends on the path the solver takes, so any change to the core moves them. gminsteps=200 and srcsteps=200 did not help on copies of the failing stage, model_idle and enable_gap runs.

## Fix

- model_idle powers up from zero with uic, and the rails and en rise in 20 ns, as the regulation start-up run does. Its output is held by a source and its window starts at 0.2 us. The fitted idle currents moved by less than the change of comparator explains (model bench at four corners).
- The stage deck can't use uic, because the .ic on vout is not kept there (vout started at 0.3 mV, and the start check failed it at tt, ss_hot and ff_cold). It gets a .nodeset of the clock-low rest state instead: p2 high, p1 low, the shifters' latches and the switch gates as at rest. This is only a starting guess. The operating point is still solved, and at ff_cold it now converges in dynamic gmin stepping.
- After both changes, every deck in the table converged at every corner and sample. The population's stage and gate decks converged on all 40 samples at tt.

## Missed by the check

The CI run of e7cf130 then lost the regulation bench's mismatch sample 2: its run of the four loads, which starts from an operating point at the trim code it picked (6, vout at 1.178 V), fell back to a transient one. The check above had run that deck only at code 8 from 0 V. The regulation deck now carries the same nodeset of the rest state as the stage deck. On a copy of the failing run the operating point converged in dynamic gmin stepping with it and fell back without it. `signoff sim signoff/halfrail.toml regulation --corner tt` then finished the corner run and all three samples (1.1890 to 1.2068 V). The start-up runs take no operating point (uic), so the nodeset does not touch them, and the tt corner run gave the CI run's figures.
