Crossings
=========

The four locked corners move process, supply and temperature together. The
specification's ranges also allow their crossings, so each block's shortest
bench was run once at each of the four crossings below. Every figure here is
from the schematic.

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

The whole target took about 12 minutes on two cores.

Results
-------

================== ================ ========================= ============ ============= ============
Bench              Crossing         Row                       Figure       Limit         Status
================== ================ ========================= ============ ============= ============
comparator         ss_cold_high     comparator_delay          2.811 ns     at most 5     met
comparator         ss_cold_high     comparator_hysteresis_min 4.449 mV     at least 3    met
comparator         ss_cold_high     comparator_hysteresis_max 4.449 mV     at most 6     met
comparator         ff_hot_low       comparator_delay          3.100 ns     at most 5     met
comparator         ff_hot_low       comparator_hysteresis_min 2.915 mV     at least 3    missed
comparator         ff_hot_low       comparator_hysteresis_max 2.915 mV     at most 6     met
comparator         ss_passives_fast comparator_delay          4.743 ns     at most 5     met
comparator         ss_passives_fast comparator_hysteresis_min 4.253 mV     at least 3    met
comparator         ss_passives_fast comparator_hysteresis_max 4.253 mV     at most 6     met
comparator         ff_passives_slow comparator_delay          2.372 ns     at most 5     met
comparator         ff_passives_slow comparator_hysteresis_min 4.117 mV     at least 3    met
comparator         ff_passives_slow comparator_hysteresis_max 4.117 mV     at most 6     met
phases             ss_cold_high     phase_dead_time           0.495 ns     at least 0.3  met
phases             ff_hot_low       phase_dead_time           0.650 ns     at least 0.3  met
phases             ss_passives_fast phase_dead_time           0.768 ns     at least 0.3  met
phases             ff_passives_slow phase_dead_time           0.384 ns     at least 0.3  met
divider            ss_cold_high     divider_step              (0.0082 mV)  at most 1     not judged
divider            ss_cold_high     divider_flat              0.178 %      at most 1     met
divider            ff_hot_low       divider_step              (0.0048 mV)  at most 1     not judged
divider            ff_hot_low       divider_flat              0.258 %      at most 1     met
divider            ss_passives_fast divider_step              0.068 mV     at most 1     met
divider            ss_passives_fast divider_flat              0.211 %      at most 1     met
divider            ff_passives_slow divider_step              0.319 mV     at most 1     met
divider            ff_passives_slow divider_flat              0.203 %      at most 1     met
gate_edges         ss_cold_high     gate_no_runt              none         at most 0.1   failed run
gate_edges         ss_cold_high     gate_full_phase           none         at least 10.5 failed run
gate_edges         ff_hot_low       gate_no_runt              none         at most 0.1   failed run
gate_edges         ff_hot_low       gate_full_phase           none         at least 10.5 failed run
gate_edges         ss_passives_fast gate_no_runt              0.00074 V    at most 0.1   met
gate_edges         ss_passives_fast gate_full_phase           11.71 ns     at least 10.5 met
gate_edges         ff_passives_slow gate_no_runt              0.00050 V    at most 0.1   met
gate_edges         ff_passives_slow gate_full_phase           12.12 ns     at least 10.5 met
comparator_startup ss_cold_high     comparator_startup        0.089 us     at most 1     met
comparator_startup ff_hot_low       comparator_startup        0.091 us     at most 1     met
comparator_startup ss_passives_fast comparator_startup        0.093 us     at most 1     met
comparator_startup ff_passives_slow comparator_startup        0.089 us     at most 1     met
stage              ss_cold_high     stage_rout                34.99 Ohm    at most 60    met
stage              ss_cold_high     dead_time_min             0.557 ns     at least 0.3  met
stage              ss_cold_high     dead_time_max             0.689 ns     at most 1.5   met
stage              ss_cold_high     s4_before_s3              0.652 ns     at least 0    met
stage              ss_cold_high     plate_min                 -0.163 V     at least -0.3 met
stage              ff_hot_low       stage_rout                31.89 Ohm    at most 60    met
stage              ff_hot_low       dead_time_min             0.817 ns     at least 0.3  met
stage              ff_hot_low       dead_time_max             1.031 ns     at most 1.5   met
stage              ff_hot_low       s4_before_s3              0.806 ns     at least 0    met
stage              ff_hot_low       plate_min                 -0.121 V     at least -0.3 met
stage              ss_passives_fast stage_rout                36.05 Ohm    at most 60    met
stage              ss_passives_fast dead_time_min             0.873 ns     at least 0.3  met
stage              ss_passives_fast dead_time_max             0.911 ns     at most 1.5   met
stage              ss_passives_fast s4_before_s3              0.741 ns     at least 0    met
stage              ss_passives_fast plate_min                 -0.156 V     at least -0.3 met
stage              ff_passives_slow stage_rout                28.32 Ohm    at most 60    met
stage              ff_passives_slow dead_time_min             0.395 ns     at least 0.3  met
stage              ff_passives_slow dead_time_max             0.541 ns     at most 1.5   met
stage              ff_passives_slow s4_before_s3              0.491 ns     at least 0    met
stage              ff_passives_slow plate_min                 -0.134 V     at least -0.3 met
vin_alone          ss_cold_high     vin_alone                 0.0846 V     at most 0.1   met
vin_alone          ss_cold_high     vin_alone_fast_ramp       0.173 V      at most 0.1   missed
vin_alone          ff_hot_low       vin_alone                 0.0777 V     at most 0.1   met
vin_alone          ff_hot_low       vin_alone_fast_ramp       0.154 V      at most 0.1   missed
vin_alone          ss_passives_fast vin_alone                 0.0646 V     at most 0.1   met
vin_alone          ss_passives_fast vin_alone_fast_ramp       0.149 V      at most 0.1   missed
vin_alone          ff_passives_slow vin_alone                 0.0813 V     at most 0.1   met
vin_alone          ff_passives_slow vin_alone_fast_ramp       0.170 V      at most 0.1   missed
================== ================ ========================= ============ ============= ============

Misses and failed runs
----------------------

Nothing here was mended, because every case lies in a cell or a bench of
another part of the project. Each stays listed until it is.

- The comparator's hysteresis is 2.915 mV at ff_hot_low, under its 3 mV floor.
  The locked corners never combine fast devices with a hot, low rail, so no CI
  row sees this case. Its cause was not looked into.
- divider_step was not judged at ss_cold_high and ff_hot_low. The bench printed
  0.0082 mV and 0.0048 mV, and signoff sets aside a figure that small against a
  1 mV bar as one that seems to lack its unit's prefix. Both are well under the
  bar, but neither counts until the divider bench lists the figure in
  ``as_printed``.
- gate_edges stopped with ngspice's "Timestep too small" at 14.9 ns
  (ss_cold_high) and 15.0 ns (ff_hot_low), in the first run of its sweep, so
  neither row has a figure. The deck runs ``.tran 250p 18n`` without a maximum
  step. The run was not repeated.
- vin_alone_fast_ramp misses at every crossing, as it does at the locked
  corners (doc/notes/vin-ramp-shifter-hold.md).

Narrow margins are phase_dead_time at 0.384 ns and the stage's dead_time_min at
0.395 ns, both at ff_passives_slow against 0.3 ns, and the comparator delay at
4.743 ns against 5 ns at ss_passives_fast.
