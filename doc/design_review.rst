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
