CPU budgets
===========

The plan gave each bench a CPU budget before anything was simulated. The
figures below are from this repository's own runs on an 8-core machine, each
ngspice run on one thread.

.. list-table::
   :header-rows: 1

   * - Bench
     - Plan
     - Measured
     - Run
   * - loop (3 us, 1 mA)
     - 1 min
     - 2 to 3 min a corner
     - signoff sim, tt, and the timed signoff run
   * - regulation (trim, check, four loads, efficiency, start-up)
     - 8 min
     - 25 to 35 min a corner or sample; the start-up run alone takes 10 min
     - signoff run, all seven corner and sample runs
   * - loadstep (3 us, reltol 1e-4)
     - 1 min
     - about 6 min
     - CI run, four corners
   * - vcore_ramp (two copies, 4 us) and vcore_ramp_slow (12.5 us), reltol 1e-4
     - none
     - 15 min and up to 30 min a corner
     - CI run
   * - noload (one refresh and an idle window, 3 us)
     - 4 min
     - about 2 min
     - signoff run, tt at 3.63 V
   * - stage (1.5 us, every cycle passed)
     - 1 min
     - about 1.5 min
     - signoff sim, four corners
   * - comparator_startup
     - 10 s
     - 3 s
     - signoff sim, four corners
   * - whole signoff run
     - 30 min
     - 33.5 min wall and 231 CPU minutes; 46 min in CI, where the load step and core-rail ramp decks run at reltol 1e-4
     - signoff run signoff/halfrail.toml, then .ci/run on a clean clone

We corrected the plan in two places. A 5 us loop with the first divider took
6 min 45 s, because ngspice spends most of each iteration on the static devices
of the decode and the ladder (doc/notes/divider-simulation-cost.md); the lean
divider brought it to under 3 min. The no-load current is read from one refresh
and an idle window instead of two refreshes 90 us apart, which would have cost
about 40 CPU minutes.

The regulation bench is the long pole: each corner or sample runs eight
simulations in sequence, and about one in three of them is repeated once after a
time-step failure. On a 2-core machine the whole run would take about two hours,
so the start-up run and the repeats are the first places to cut.
