Crossings
=========

The four locked corners move process, supply and temperature together. The
specification's ranges also allow their crossings, so each block's shortest
bench was run once at each of the four crossings below.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Devices
     - Passives (res, cap, hbt)
     - Temperature
     - vin
     - vcore
     - How it is set
   * - ss_cold_high
     - ss
     - wcs, bcs, wcs
     - -40 C
     - 3.63 V
     - 1.32 V
     - ``--corner ss_cold --at vdd=3.63 --at vcore=1.32``
   * - ff_hot_low
     - ff
     - bcs, wcs, bcs
     - 105 C
     - 2.97 V
     - 1.08 V
     - ``--corner ff_cold --at temp=105 --at vdd=2.97 --at vcore=1.08``
   * - ss_passives_fast
     - ss
     - bcs, bcs, bcs
     - -40 C
     - 2.97 V
     - 1.08 V
     - corner of build/crossings/crossings.toml
   * - ff_passives_slow
     - ff
     - wcs, wcs, wcs
     - -40 C
     - 3.63 V
     - 1.32 V
     - corner of build/crossings/crossings.toml

``signoff sim --at`` moves temperature, vdd and the deck's own parameters, not
the passive model corners: ``--at res=bcs`` stops with "the deck of bench
comparator_startup never uses {res}". The passive crossings are therefore two
extra corners in a configuration that ``make crossings`` writes to
build/crossings/crossings.toml, which includes signoff/halfrail.toml and adds
nothing else. signoff also refuses an ``--at`` value that a deck never uses, so
vdd is moved only where the deck uses it (comparator_startup, stage, vin_alone)
and vcore only where it does (every bench but vin_alone, which holds vcore at
0 V).

Running
-------

``make crossings`` runs the 28 simulations two at a time, each with
``-j 1 --samples 0``, and never repeats a failed run. Each run leaves its
command in build/crossings/BENCH.CROSSING.command, its log beside it and its
exit code in BENCH.CROSSING.rc, and build/crossings/summary.md collects the
rows that signoff judged. For example::

   signoff sim build/crossings/crossings.toml stage --corner ff_cold --at temp=105 --at vdd=2.97 --at vcore=1.08 -j 1 --samples 0 --out build/crossings/stage.ff_hot_low
   signoff sim build/crossings/crossings.toml comparator --corner ss_passives_fast -j 1 --samples 0 --out build/crossings/comparator.ss_passives_fast

The whole target took about 30 minutes on two cores beside a CI run.

Results
-------

The run below is ``make crossings`` on the drawn core (comparator, divider,
clock gate and non-overlap generator from their C-only extraction) with the
power stage, drivers and shifters from the schematic, at the commit that the
README's results name.

================== ================ ========================= ========== ============= ======
Bench              Crossing         Row                       Figure     Limit         Status
================== ================ ========================= ========== ============= ======
comparator         ss_cold_high     comparator_delay          4.189 ns   at most 5     met
comparator         ss_cold_high     comparator_hysteresis_min 3.998 mV   at least 3    met
comparator         ss_cold_high     comparator_hysteresis_max 3.998 mV   at most 6     met
comparator         ff_hot_low       comparator_delay          5.5 ns     at most 5     missed
comparator         ff_hot_low       comparator_hysteresis_min 4.461 mV   at least 3    met
comparator         ff_hot_low       comparator_hysteresis_max 4.461 mV   at most 6     met
comparator         ss_passives_fast comparator_delay          5.347 ns   at most 5     missed
comparator         ss_passives_fast comparator_hysteresis_min 4.022 mV   at least 3    met
comparator         ss_passives_fast comparator_hysteresis_max 4.022 mV   at most 6     met
comparator         ff_passives_slow comparator_delay          3.784 ns   at most 5     met
comparator         ff_passives_slow comparator_hysteresis_min 3.69 mV    at least 3    met
comparator         ff_passives_slow comparator_hysteresis_max 3.69 mV    at most 6     met
phases             ss_cold_high     phase_dead_time           0.5982 ns  at least 0.3  met
phases             ff_hot_low       phase_dead_time           0.7098 ns  at least 0.3  met
phases             ss_passives_fast phase_dead_time           0.9578 ns  at least 0.3  met
phases             ff_passives_slow phase_dead_time           0.4307 ns  at least 0.3  met
divider            ss_cold_high     divider_step              0.01036 mV at most 1     met
divider            ss_cold_high     divider_flat              0.8822 %   at most 1     met
divider            ff_hot_low       divider_step              0.00816 mV at most 1     met
divider            ff_hot_low       divider_flat              0.4018 %   at most 1     met
divider            ss_passives_fast divider_step              0.06831 mV at most 1     met
divider            ss_passives_fast divider_flat              0.2184 %   at most 1     met
divider            ff_passives_slow divider_step              0.2014 mV  at most 1     met
divider            ff_passives_slow divider_flat              0.6418 %   at most 1     met
gate_edges         ss_cold_high     gate_no_runt              0.0035 V   at most 0.1   met
gate_edges         ss_cold_high     gate_full_phase           11.77 ns   at least 10.5 met
gate_edges         ff_hot_low       gate_no_runt              0.003496 V at most 0.1   met
gate_edges         ff_hot_low       gate_full_phase           11.96 ns   at least 10.5 met
gate_edges         ss_passives_fast gate_no_runt              0.002387 V at most 0.1   met
gate_edges         ss_passives_fast gate_full_phase           11.77 ns   at least 10.5 met
gate_edges         ff_passives_slow gate_no_runt              0.004861 V at most 0.1   met
gate_edges         ff_passives_slow gate_full_phase           12.18 ns   at least 10.5 met
comparator_startup ss_cold_high     comparator_startup        0.08915 us at most 1     met
comparator_startup ff_hot_low       comparator_startup        0.09016 us at most 1     met
comparator_startup ss_passives_fast comparator_startup        0.09546 us at most 1     met
comparator_startup ff_passives_slow comparator_startup        0.08906 us at most 1     met
stage              ss_cold_high     stage_rout                34.82 ohm  at most 60    met
stage              ss_cold_high     dead_time_min             0.6441 ns  at least 0.3  met
stage              ss_cold_high     dead_time_max             0.6933 ns  at most 1.5   met
stage              ss_cold_high     s4_before_s3              0.6863 ns  at least 0    met
stage              ss_cold_high     plate_min                 -0.1635 V  at least -0.3 met
stage              ff_hot_low       stage_rout                31.77 ohm  at most 60    met
stage              ff_hot_low       dead_time_min             0.88 ns    at least 0.3  met
stage              ff_hot_low       dead_time_max             1.034 ns   at most 1.5   met
stage              ff_hot_low       s4_before_s3              0.8429 ns  at least 0    met
stage              ff_hot_low       plate_min                 -0.122 V   at least -0.3 met
stage              ss_passives_fast stage_rout                35.9 ohm   at most 60    met
stage              ss_passives_fast dead_time_min             1.018 ns   at least 0.3  met
stage              ss_passives_fast dead_time_max             1.067 ns   at most 1.5   met
stage              ss_passives_fast s4_before_s3              0.7803 ns  at least 0    met
stage              ss_passives_fast plate_min                 -0.1525 V  at least -0.3 met
stage              ff_passives_slow stage_rout                28.12 ohm  at most 60    met
stage              ff_passives_slow dead_time_min             0.4375 ns  at least 0.3  met
stage              ff_passives_slow dead_time_max             0.5471 ns  at most 1.5   met
stage              ff_passives_slow s4_before_s3              0.5196 ns  at least 0    met
stage              ff_passives_slow plate_min                 -0.1355 V  at least -0.3 met
vin_alone          ss_cold_high     vin_alone                 2.24e-06 V at most 0.1   met
vin_alone          ss_cold_high     vin_alone_fast_ramp       2.63e-06 V at most 0.1   met
vin_alone          ff_hot_low       vin_alone                 2.9e-06 V  at most 0.1   met
vin_alone          ff_hot_low       vin_alone_fast_ramp       1.57e-06 V at most 0.1   met
vin_alone          ss_passives_fast vin_alone                 2.21e-06 V at most 0.1   met
vin_alone          ss_passives_fast vin_alone_fast_ramp       2.59e-06 V at most 0.1   met
vin_alone          ff_passives_slow vin_alone                 1.55e-06 V at most 0.1   met
vin_alone          ff_passives_slow vin_alone_fast_ramp       1.84e-06 V at most 0.1   met
================== ================ ========================= ========== ============= ======

Misses
------

- The comparator delay misses 5 ns at ff_hot_low (5.50 ns) and
  ss_passives_fast (5.35 ns), as it does at ss_hot and ss_cold on the drawn
  block (doc/notes/layout-comparator-delay.md). The row comparator_delay stays
  in signoff/pending for all of these.

An earlier run on the schematic core, before the comparator was resized and
the core drawn, found the hysteresis at 2.92 mV at ff_hot_low, vin_alone_fast_ramp
missed at every crossing, and two gate_edges runs that stopped because that
deck had no step ceiling. The resized comparator (4.46 mV there), the MIM on
the shifters' hold node (doc/notes/vin-ramp-shifter-hold.md) and the 50 ps
ceiling in gate_edges mend these, and the run above shows each of them met.

Narrow margins are the non-overlap dead time (0.431 ns) and the stage's
shortest dead time (0.438 ns) at ff_passives_slow against 0.3 ns.

Comparator on 40 mismatch samples at ss_cold
--------------------------------------------

The comparator bench, with its 1 ns step ceiling on the triangle and the
bias-monitor ramp (doc/notes/comparator-timestep-sample.md), was run once
outside CI on 40 mismatch samples at ss_cold, first on the extracted comparator
of the fourth drawn attempt (commit 40bb620 of its branch, not kept)::

   signoff sim signoff/halfrail.toml comparator --corner ss_cold --samples 40 -j 2 --out build/e13

The nominal run and all 40 sample runs finished, and none stopped in the
solver.

================ ========== ====================================
Figure           Nominal    40 samples
================ ========== ====================================
hysteresis_mv    4.05 mV    2.65 to 6.19 mV (sigma 0.77 mV)
delay_5mv_ns     5.25 ns    4.97 to 5.89 ns (sigma 0.21 ns)
delay_1mv_ns     11.14 ns   10.51 to 12.75 ns
current_ua       40.0 uA    38.5 to 43.2 uA
================ ========== ====================================

Three samples fall under 3 mV of hysteresis and one rises above 6 mV, and 38
of the 40 miss the 5 ns delay. The rows on mismatch samples judge tt only, so
CI does not see these. The spread matches that of the population at tt
(signoff/pending).

The same run on the kept comparator (the second drawn layout) with the 1 ns
ceiling::

   signoff sim signoff/comparator.toml comparator --corner ss_cold --samples 40 -j 3 --out build/me-e13

The nominal run and all 40 sample runs finished, and none stopped in the
solver.

================ ========== ====================================
Figure           Nominal    40 samples
================ ========== ====================================
hysteresis_mv    4.11 mV    2.31 to 6.14 mV
delay_5mv_ns     4.94 ns    4.39 to 5.36 ns
================ ========== ====================================

Eight samples fall under 3 mV of hysteresis and one rises above 6 mV, and 19
of the 40 miss the 5 ns delay. CI judges the mismatch rows at tt only, on
three samples, so it does not see this; the population rows on 40 samples at
tt (signoff/pending) are the gate that does.

Comparator with the steered hysteresis current
----------------------------------------------

The comparator bench of signoff/comparator.toml was run again at the four
crossings on the steered-hysteresis comparator (extracted), with a copy of that
configuration plus the two passive corners in build/xcomp (``signoff sim ...
comparator --samples 0``; vdd is not moved, because the deck runs on vcore
alone). Every row was met, including the ff devices at 105 C on the low rails,
which the earlier comparator missed at 5.37 ns.

================== ========== ============== =========== ======
Crossing           Delay      Hysteresis     Limit       Status
================== ========== ============== =========== ======
ss_cold_high       2.99 ns    3.41 mV        5 ns, 3-6   met
ff_hot_low         3.40 ns    5.03 mV        5 ns, 3-6   met
ss_passives_fast   4.71 ns    3.65 mV        5 ns, 3-6   met
ff_passives_slow   2.37 ns    3.45 mV        5 ns, 3-6   met
================== ========== ============== =========== ======

The passive crossings give the figures of ss_cold and ff_cold to the last
digit, because no passive sits in the comparator's signal path. The other
blocks' crossings were not run again on the sense-amplifier clock gate.
