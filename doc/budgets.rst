CPU budgets
===========

Every whole-converter and stage deck runs with a 50 ps ceiling on the time
step (doc/notes/loop-convergence.md), which costs about 1.5 to 3 times the CPU
of an uncapped run. The figures below are wall times of single runs read from
the run folders of the CI run on a clean clone (8 cores, about ten ngspice runs
sharing them, each on one thread), so a run's CPU time is somewhat less.

.. list-table::
   :header-rows: 1

   * - Bench
     - Simulated
     - Wall time a run
     - Runs in CI
   * - regulation, corner (trim read, then start-up, four loads and efficiency in one run)
     - 2 us and 8 to 9 us
     - 21 to 28 min
     - 4
   * - regulation, mismatch sample (trim read and the four loads only)
     - 2 us and 5 us
     - 14 min
     - 3
   * - model (block runs, a 2 us transistor loop, the model at the loop's point and six loads)
     - about 0.9 us of blocks and 2 us of loop
     - about 6 min (signoff sim at tt and ss_hot)
     - 4
   * - population (comparator, divider and a short stage run a sample, nine model runs)
     - short
     - about 1 min wall, 1.8 CPU-min a sample (signoff sim, two samples)
     - 40
   * - vcore_ramp_slow (vcore ramped in 10 us)
     - 10.5 us
     - about 30 min
     - 4
   * - enable_gap (en low for 1 us under 5 mA)
     - 3.2 us
     - 11 to 13 min
     - 4
   * - loop (1 mA, code 8)
     - 3 us
     - 7 to 9 min
     - 4
   * - vcore_ramp (vcore ramped in 100 ns)
     - 2.5 us
     - 7 min
     - 4
   * - noload (one refresh and an idle window, 3.63 V)
     - 3 us
     - 6 min
     - 1
   * - loadstep (0.5 to 5 mA)
     - 2 us
     - 4 to 5 min
     - 4
   * - vin_alone (1 us ramp and 100 ns ramp)
     - 2 us and 1 us
     - 2.5 to 4.6 min
     - 8
   * - input_transient and input_short (ff_cold)
     - 1.1 us and 0.6 us
     - 4.7 and 3.0 min
     - 2
   * - stage (every cycle passed)
     - 1.5 us
     - 2.5 to 3 min
     - 4
   * - gate_edges, comparator, comparator_startup, phases, divider, units, comparator_noise
     - short
     - under 3 min each
     - 4 each, comparator also 3 samples
   * - fault shifter_hold_dropped (vin_alone again at every corner)
     - 2 us and 1 us
     - 4 min
     - 8
   * - analog configurations of the drawn core (DRC, LVS, extraction, one to three rows)
     - short
     - 2 to 4 min each
     - 4

The first CI run of this layout took 4155 s (69 minutes) against the 45 minutes
aimed at, and its two 10 us core-rail ramps at tt and ss_cold hit signoff's
30-minute time-out; that bench now has an hour. The second, with longer load
windows, took 3804 s (63 minutes). The long poles are the
regulation corners and the 10 us ramp, each a single run of 20 to 30 minutes,
so the wall time is about the sum of the regulation and ramp runs spread over
8 cores. On a 2-core machine the same run would take about three to four
hours, past the 120-minute limit.

We cut the regulation bench from about 20 us of simulated time a corner (trim
read, trim check, four separate load runs, efficiency and a 4 us start-up) to
about 11 us: start-up, loads and efficiency share one run, the trim check run is
gone, the mismatch samples run only the trim read and the loads that their rows
read, and each load window is 2.5 pulse periods at ff_cold. The load step and
the enable gap start their event after one pulse period and stop once their
figure is read.
