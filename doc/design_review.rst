Design review
=============

The plan was reviewed before design from the specification and the plan alone.
Each finding below names a concrete failing case, and each was checked against
the plan's own numbers before the plan was changed. A second reading of the plan
added C1 and C2. The status column says what the schematic runs of this
repository show today; figures and the runs that made them are in the README.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 10 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Status
     - Covered by
   * - R1
     - ss_hot and ss_cold at 2.97 V and 5 mA with the code held from the 25 C trim: most cycles pass, vout dips during the comparator and gate-path latency and the trimmed mean lands 13 to 24 mV low
     - high
     - Output resistance under 45 Ohm, comparator under 5 ns and clock-to-switch path under 5 ns at ss, divider flat in frequency, one fixed trim offset (+3 mV)
     - open until the drawn comparator meets 5 ns; 41 Ohm at ss_hot, and the trimmed means hold the band at every corner and sample (README)
     - regulation bench at every corner, code held (vout_trimmed_min, vout_trimmed_max)
   * - R2
     - vcore ramping with en tied to it and vin present: the shifters switch before the comparator is valid and vout runs past 1.30 V
     - high
     - The latch takes pass AND en AND bias_ok, bias_ok from a current comparator on the ibias mirror, decision stage powers up in skip, each shifter holds its switch off without vcore
     - fixed: peaks up to 1.247 V (100 ns ramp) and 1.246 V (10 us ramp) at ff_cold, vin alone at most 3 uV with vin rising in 1 us or 100 ns (a MIM on each shifter's hold node, doc/notes/vin-ramp-shifter-hold.md)
     - vcore_ramp and vcore_ramp_slow benches (vcore_ramp_peak, vcore_ramp_slow_peak) at ff_cold and ss_cold, as this row names; vin_alone bench (vin_alone, vin_alone_fast_ramp) at every corner
   * - R3
     - No load: one refresh in about 90 us, so a short window reads 33 or 82 uA against a true 36 uA
     - high
     - Every mean is taken over whole periods. noload reads an idle window of whole clock periods plus the measured charge of one refresh times the refresh rate
     - fixed: 60.3 uA from both windows with the resized comparator
     - noload bench, which prints the reading from two idle windows
   * - R4
     - Start-up into 240 Ohm: the ripple is wider than the 48 mV band, so "inside the band from then on" has no answer on the raw waveform
     - high
     - Start-up time is taken on a 0.5 us running mean, the peak on the raw waveform
     - fixed: settles in 0.67 to 1.14 us at every corner
     - regulation bench (startup_time, startup_peak)
   * - R5
     - Phase change at ff_cold and tt: S1 and S4 overlap, and S3 leading S4 pulls the bottom plate to 2 Vout - Vin
     - medium
     - Drivers interlocked in the vin domain, S3 waits for S4 to conduct, order judged at the device thresholds at the switch gates
     - fixed: dead time 0.44 to 1.33 ns with the extracted non-overlap and clock gate, S4 leads by at least 0.49 ns, every corner
     - stage bench (dead_time_min, dead_time_max, s4_before_s3, plate_min)
   * - R6
     - en edges inside the high phase and a pass edge at the latch's closing edge give runt pulses
     - medium
     - en enters the latch's D input, a metastability filter holds gck low until the latch resolves
     - fixed: no runt above 0.8 mV, narrowest phase 11.6 ns; a balanced latch can still delay gck by about 1 ns at ss_cold
     - gate_edges bench (min_p1_width_ns, max_runt_peak_v)
   * - R7
     - A complementary self-biased buffer on 1.08 V at ss_cold leaves 40 mV of headroom
     - medium
     - Five-transistor self-biased buffer, three devices high
     - fixed in the schematic; the drawn comparator misses 5 ns at ss_hot after three recorded attempts (5.88 ns kept, D5)
     - comparator bench at ss_cold, comparator_startup
   * - R8
     - Start-up at ff_cold into an empty Cfly: vin at the cell dips 0.6 V and rings to 4.0 V
     - medium
     - At least 3 nF of input decoupling, soft start if the peaks call for it
     - fixed: vin at the cell 3.69 V at most, highest voltage across an hv device 3.83 V (start-up) and 3.80 V (shorted output), against 3.99 V
     - input_transient and input_short benches at ff_cold
   * - R9
     - 9 nF of Cout at real fill does not fit 1.6 mm2
     - medium
     - Cout built from a 25 um unit of MIM over hv decap, 3700 units, 2.3 mm2
     - built: one unit drawn from the PCells (layout/cout_unit.py) is 24.2 x 24.2 um within the 25 um pitch; its gate strap to the top plate is not drawn
     - units bench and the loop's droop at every corner
   * - R10
     - CI time: regulation, population, model and faults exceed 30 minutes on 8 cores
     - medium
     - A CPU budget a bench, corrected from timed runs
     - open: 60 min in CI on 8 cores (CI run of cc42177, D7)
     - timed signoff run, doc/budgets.rst
   * - C1
     - The phase-2 current returns through S4, so the bottom plate sits at -I R(S4) on every pulse, and at start-up Cfly holds nearly all of vin
     - high
     - S4 at a sixth of the phase-2 resistance; S3 split, with only a 160 um start-up segment of the 360 um until vout passes about 1.05 V (output detector on a divider tap)
     - fixed: plate -0.12 to -0.16 V at every corner and crossing, with the larger start-up segment of D3
     - stage bench (plate_min), regulation bench (plate_min_startup), both at every corner
   * - C2
     - A trim at the corner's own core rail and temperature hides the drift between the trim point and use
     - medium
     - The trim run is always at 25 C, 3.3 V and vcore 1.2 V with the corner's process and the sample's mismatch; the code is then held at the corner's rail and temperature
     - fixed in the regulation bench and in the population bench, which trims 40 model samples at 25 C, 3.3 V and 1.2 V and holds the code at the corner
     - regulation bench (trim_read at 25 C, 3.3 V, 1.2 V; loads at the corner)

Review of the first landing
---------------------------

The first cut of the whole converter was read as a design review: netlists,
benches, one waveform a corner, and a bisection of the failing runs on copies
of the decks. Each finding was checked by a simulation or by the project's own
logs. The status column is from the runs named in the README.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 10 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Status
     - Covered by
   * - D1
     - The decap units were written ``w=22u ng=2``, which is 220 um2 of gate, not 440. Cout was 5.9 nF and the input decoupling 1.5 nF; ripple 60 mV at tt and 83 mV at ff_cold
     - high
     - Units of two 22 um fingers (``w=44u ng=2``), 3700 output units and 1700 input units, so both hold at the low MIM corner (doc/notes/decap-unit-width.md)
     - fixed: Cout 9.16 nF at ss_hot and 10.45 nF at ff_cold by the unit deck; 9.36 to 10.67 nF on vout from the droop in the loop
     - units bench (cout_units, cin_units) and the loop's droop (cout_in_loop), every corner
   * - D2
     - About a third of the whole-converter runs stopped with 'timestep too small': a latch flipping inside a long step sends Newton to kilovolts and the PSP models to NaN
     - high
     - A 50 ps maximum step in every whole-converter and stage deck, no repeat in the regulation bench, options that did not help removed; itl1=1000 kept, because without it the operating point at ss, 25 C failed (doc/notes/loop-convergence.md). Later 70 ps in the loop, regulation, load-step, enable-gap and vin-alone decks, where it gave the figures of 50 ps; the core-rail ramps keep 50 ps, where 70 ps did not
     - fixed: no run of the CI run stopped in the solver; one mismatch sample lost its .ic to a failed operating point, which rshunt cures and the benches now refuse (doc/notes/operating-point-fallback.md); the regulation start-up at ss_cold failed its operating point in the CI run of 17da348 and now powers up from zero with uic, with no operating point (doc/notes/regulation-ss-cold-operating-point.md)
     - every whole-converter run at four corners and three samples in the CI run
   * - D3
     - The 40 um start-up segment of S3 carried at most 3.7 mA into 0.90 V at ss_hot, so start-up into 240 Ohm stalled and en low under 5 mA trapped vout near 0.73 V
     - high
     - Start-up segment of 160 um and main segment of 200 um (360 um as before): 8.5 mA into 1.05 V at ss_hot, plate -0.14 V at ff_cold with vout at 0 V (doc/notes/startup-segment-stall.md)
     - fixed: start-up 0.67 to 1.14 us at every corner; after en low for 1 us at 5 mA, back in the band within 0.57 to 1.07 us
     - regulation bench start-up (startup_time, startup_peak, plate_min_startup) and enable_gap bench (enable_gap_recovery), every corner
   * - D4
     - A missing start-up time was printed on an 'error:' line, so signoff set aside every figure of that run
     - medium
     - A plain note, so only the missing figure is missing
     - fixed
     - regulation bench at every corner
   * - D5
     - The core cells carried no wire loads; comparator delay 4.74 ns and longest dead time 1.26 ns at the slow corners, against 5 and 1.5 ns
     - medium
     - Wire estimates on the core's inner nodes, then the drawn and extracted core in the loop
     - open: the drawn comparator misses its 5 ns delay after three recorded attempts (6.24, 5.88 and 5.32 ns at ss_hot; 5.88 ns kept, doc/notes/layout-comparator-delay.md); the extracted non-overlap gives 1.33 ns of longest dead time at ss_hot
     - comparator and phases benches, the stage bench with the extracted non-overlap and clock gate, the analog configurations of the drawn blocks
   * - D6
     - gate_edges loaded the non-overlap outputs with MIM capacitors
     - low
     - The three level shifters on vin and 20 fF of phase wire are the load
     - fixed
     - gate_edges bench (gate_no_runt, gate_full_phase)
   * - D7
     - CI took 46 minutes on 8 cores and the regulation bench 25 to 35 minutes a corner
     - medium
     - Start-up, four loads and efficiency in one run a corner; mismatch samples run only the trim and the loads; shorter load windows, enable gap and load step; the trim check run dropped
     - open: CI took 60 min on 8 cores against 45 (CI run of cc42177, doc/budgets.rst), after the core-rail ramps moved to the two corners that R2 names and the loop decks to a 70 ps ceiling
     - doc/budgets.rst from the CI log

Review of the corners-and-core landing
--------------------------------------

A review of the landing that met every binding row on the extracted core found
rows that a broken converter would pass, a model checked only where the
datasheet does not use it, and a comparator whose hysteresis is spread by the
way its gain is set. E5b is the dropped-hold catch that rested on both latches
flipping.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 10 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Status
     - Covered by
   * - E1
     - A new user's first command failed: on a fresh clone `make loop` stopped, because the loop simulates the drawn core and nothing drew it
     - high
     - The drawn core's GDS files are file targets of layout/core.py, and loop, signoff and crossings depend on them; .ci/run runs `make loop` on its clean clone
     - fixed
     - `make -n loop` on a fresh copy draws the core first; .ci/run (make loop, make test)
   * - E2
     - The core-rail ramp rows judged only the peak, so a converter that never starts passed them, and the 10 us deck stopped 0.5 us after its ramp
     - high
     - After each ramp the load rises to 2 mA and the mean over whole pulse periods is held to the regulation band; the 10 us deck runs 1.05 us past its ramp. A converter that never starts gives no gck edge or a mean near 0 V and fails the end rows; one that runs away fails the upper row
     - fixed: 1.2085 V at ss_cold and 1.2180 V at ff_cold after the 100 ns ramp, 1.2176 V at ff_cold after the 10 us ramp (signoff sim runs before CI)
     - vcore_ramp_end_min/max and vcore_ramp_slow_end_min/max at ff_cold and ss_cold
   * - E3
     - The stage, input-transient and shorted-output benches had no start check, and the stage held ok high from an ideal 0 V source, so a dropped .ic went unseen
     - medium
     - The stage deck copies its .ic value into the table and the post refuses a run that did not start there; ok and okb come from two vcore inverters. The input-transient and shorted-output posts read the ngspice log and fail where the operating point fell back to a transient one
     - fixed (doc/notes/stage-start-check.md)
     - stage and stage_s3_early at every corner; input_transient and input_short at ff_cold; tests of the checks in tests/test_figures.py and tests/test_stress.py
   * - E4
     - S2's turn-on was judged against vout although its source is the bottom plate on entry into phase 1; the overlap test that R5 named was never built; the NOR's 0.8 V trip was never measured
     - medium
     - Each switch is judged from its own source side (S2 against min(vout, cb)); the overlap charge of each handover is integrated from the switch currents; a stage deck whose S3 request runs 0.55 ns early repeats the order rows; benches/driver_trip.sp measures the NOR trips (1.16 to 1.51 V, comments corrected)
     - fixed: shortest dead time 0.405 ns at ff_cold on the corrected threshold, overlap charge at most 1.3e-4 pC against 0.1 pC, S4 leads S3 by at least 0.52 ns with S3 early too (doc/notes/stage-overlap-charge.md). A copy with S4's pull-down cut to 2u read 1.0 pC; one with the s4 interlock tied off read a -0.74 ns lead and a -0.353 V plate
     - stage and stage_s3_early at every corner (dead_time_min/max, overlap_charge, s4_before_s3, plate_min and their _s3_early rows, s3_request_lead)
   * - E5
     - gate_edges swept the edges on a 0.25 ns grid, which never lands near the clock-gate latch's balance point, so a dropped metastability filter would still pass
     - medium
     - Each edge case whose outcome flips is bisected to about 1 fs after the sweep, and the worst runt and narrowest p1 of the bisection are printed apart from the grid's; a fault patch drops the filter
     - fixed: the transmission-gate latch is replaced by a sense amplifier cut from its inputs about 0.2 ns after the edge. Bisected, the runts are at most 4.8 mV and the narrowest p1 11.53 ns (ss_cold), against 0.52 V and 0.023 ns before (signoff run of signoff/clock_gate.toml, extracted). The fault that drops the input isolation takes p1 to 0.036 to 0.19 ns and is caught at every corner. The filter fault is not caught, because the loop has resolved before the AND opens, and it is a listed miss (doc/notes/clock-gate-late-decision.md). clk to gck is about 0.26 ns slower at tt, and the model's gate deck now brackets the negative setup of the new gate
     - gate_edges in signoff/clock_gate.toml (gate_bisected, gate_no_runt_balance, gate_full_phase_balance); fault input_isolation_dropped
   * - E5b
     - The dropped-hold fault of the level shifter was caught only through vout, with 2 mV to spare at one corner
     - medium
     - vin_alone prints the shifters' state and the switches' gate drive once vin is above 2 V; each has a row and the fault is judged on the state row too
     - fixed: 0.9 mV and 1.0 mV on the clean design at tt, 3.34 V with the hold dropped
     - vin_alone_shifters_off, vin_alone_gate_drive and their fast-ramp rows, every corner; fault shifter_hold_dropped_state
   * - E6
     - The model was checked only at 1 mA and on its mean, but drew the datasheet's curves up to 5 mA; its ripple at ss_cold, 1 mA was half the transistors'
     - high
     - The model bench compares mean and ripple at 1 and 5 mA at every corner. The model now starts phase 2 when the main S3 turns on, fits a preamplifier pole from the delays at 1 and 5 mV, and samples pass at the clock gate's measured setup (doc/notes/model-burst-length.md); the 3.3 V curves use a stage fitted at 3.3 V, with the transistor points over them
     - fixed before the merge: mean within 0.45 mV at 1 mA and 3.14 mV at 5 mA, ripple within 3.4 % and 8.6 % (signoff sim of the model bench at each corner, model/README.md)
     - model bench: model_agreement (locked), model_agreement_5ma, model_ripple_1ma, model_ripple_5ma
   * - E7
     - The planted S2 fault was judged only by a transistor row, so no run showed it moving the model
     - medium
     - An own row on the model's fitted rout at ss_hot, with the fault judged by it; the patch's header corrected
     - fixed: 146.6 Ohm with S2 at a tenth, against 60 (signoff sim of the model bench on a patched copy)
     - model_rout, fault s2_tenth_width_model
   * - E8
     - The model's testbench never checked gck or pass for X, the table writer turned X into 0 V, and its mean window was wider than the band
     - medium
     - X after reset fails the testbench and stops the writer; the mean window is the 24 mV band; a deliberate-bug patch plants an X and a test expects the failure
     - fixed
     - make model-test; tests/test_svmodel.py with tests/faults/model_pass_reset_dropped.patch
   * - E9
     - The preamplifier gain rested on a 0.5 uA difference of currents, so the population's hysteresis spread from 2.81 to 6.21 mV
     - high
     - A preamplifier whose gain follows size ratios was built first and not kept, because a split by device group put most of the spread in the decision stage's cross-coupled loads. The kept comparator takes its hysteresis from a current mirrored from ibias and steered by pass into one side of the preamplifier, so the trip points sit 2 I/gm of the input pair apart. The decision stage no longer latches (its cross-coupled loads are half its diodes), so its mismatch moves the offset only
     - fixed: population 4.05 to 4.44 mV on 40 samples (standard deviation 0.087 mV), comparator_delay 4.85 ns at ss_hot against 5 ns, the fifth attempt, hysteresis 3.45 to 5.24 mV over the corners (signoff sim of the population and signoff run of signoff/comparator.toml, extracted; doc/notes/comparator-hysteresis-current.md). The cost is 5938 um2 against 4892 um2 and more current in the pass state
     - population_hysteresis_min/max on 40 samples; comparator_delay and the hysteresis rows in signoff/comparator.toml
   * - E10
     - vout_detect's tail was a 1u/1u finger of a 1u/5u mirror, so it carried about 5 uA
     - low
     - One 1u/5u finger, 1 uA as its comment says
     - fixed: no-load 60.9 uA at tt, 3.63 V (doc/notes/stage-detector-tail.md)
     - noload
   * - E11
     - The efficiency goal of 65 % at tt was missed, most of the overhead being the gate charge of the 900 um S4
     - medium
     - S4 at 600 and 450 um with smaller last stages were built and measured (doc/notes/stage-s4-resize.md)
     - open: 450 um met 65.03 % but took the start-up plate at ff_cold to -0.286 V, 14 mV inside its row, so S4 stays at 900 um and the goal (a stretch row) stays missed at about 63.7 %
     - efficiency_stretch at tt; plate_min_startup at every corner
   * - E12
     - CI took 3648 s against the specification's 30 minutes
     - medium
     - halfrail.toml no longer repeats the rows that the block configurations judge (comparator, gate_edges, phases, divider); the start-up window is shorter; KLU in the loop, regulation and core-rail ramp decks; the block configurations, the tests and make loop run beside the whole converter; the model's rout row reads a fit-only bench; the population makes each model run once; the model steps at 20 ps. Windows scaled to each corner's pulse spacing were tried and dropped (doc/notes/regulation-window-scaling.md)
     - open: the CI run of e7cf130 took 4242 s. The savings were taken up by the regulation runs of the new comparator and clock gate (87 to 113 minutes), and the 10 us ramp starts late in signoff's order (doc/budgets.rst)
     - timed CI run, doc/budgets.rst
   * - E13
     - The comparator bench had no step ceiling, and 3 of 40 mismatch runs at a slow corner stopped in the solver
     - medium
     - A 1 ns ceiling on the triangle and the bias-monitor ramp, which moved the figures by at most 0.007 mV and 0.023 ns
     - fixed: every one of 40 samples at ss_cold finished, on the kept comparator and on the fourth attempt. The same run shows the spread of E9 at ss_cold: hysteresis 2.31 to 6.14 mV and delay 4.39 to 5.36 ns (doc/crossings.rst)
     - comparator bench, 40 samples at ss_cold outside CI
   * - E14
     - The ripple and undershoot maxima were not worst cases, because no corner pairs 3.63 V with 1.08 V and the undershoot's mean includes the charge-up
     - medium
     - The README and datasheet narrow both claims
     - documented, benches unchanged
     - README results, doc/datasheet.rst
