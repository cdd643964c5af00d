CPU budgets
===========

The specification aims CI at 30 minutes on 8 cores. It is not reached: the CI
run of e7cf130 on a clean clone with an empty HOME took 4242 s (71 minutes),
against 4171 s for 158c2a6. The figures below are wall times of single runs in
that run, read from the run folders' file times (first file to last), with six
ngspice runs of the whole converter, two of the clock gate and one of the other
drawn blocks sharing the 8 cores, each on one thread.

The whole-converter decks whose figures are means, ripples, peaks and recovery
times (loop, regulation, load step, enable gap, vin alone) run with a 70 ps
ceiling on the time step; the stage, core-rail ramp, input and no-load decks
and the model's block decks keep 50 ps (doc/notes/loop-convergence.md). The
loop, regulation and core-rail ramp decks run on KLU.

.. list-table::
   :header-rows: 1

   * - Bench (signoff/halfrail.toml)
     - Runs in CI
     - Longest run
     - Sum
   * - regulation (trim read, then start-up, four loads and efficiency; samples: trim read and loads)
     - 7
     - 20.3 min
     - 113 min
   * - population (stage, comparator, clock gate, divider and units decks a sample, four to eight model runs)
     - 40
     - 1.9 min
     - 67 min
   * - vcore_ramp_slow (11.05 us at ff_cold and ss_cold)
     - 2
     - 19.0 min
     - 38 min
   * - model (block runs at the corner and at 3.3 V, 1 mA and 5 mA transistor loops, the model)
     - 4
     - 8.5 min
     - 32 min
   * - enable_gap
     - 4
     - 7.0 min
     - 26 min
   * - loop
     - 4
     - 4.6 min
     - 17 min
   * - vin_alone, loadstep, stage, stage_s3_early, vcore_ramp, noload, input_transient, input_short, units, comparator_startup, model_fit
     - 34
     - 5.4 min
     - 65 min

The spec check of signoff/halfrail.toml summed about 376 minutes of runs and
took 3659 s; its four faults took 567 s. make test (about 4 minutes) and make
loop now run beside the signoff runs. The clock gate's configuration, with the
bisection of gate_edges and its new fault, ran on two cores of its own, and the
comparator, divider and non-overlap configurations on one more; all four ended
within 25 minutes, well before the whole converter.

What changed since the run of 158c2a6:

- The model's rout row and the S2 fault read a fit-only bench (model_fit, 0.3
  minutes) instead of the whole model bench (8.5 minutes).
- The population makes each model run once for its inputs and load (the trim
  reading is the untrimmed 1 mA point at tt, and a sample trimmed to code 8
  holds the untrimmed points), and the model steps at 20 ps, which gave the
  10 ps figures within 0.01 mV at half the run time.
- The tests and make loop run beside the signoff runs instead of before them.
- Against these savings, the regulation corner runs grew from 87 to 113
  minutes with the new comparator and clock gate, in which the solver takes
  more steps. We did not look into which block costs the steps.

What is left: signoff starts the runs in the order of the rows, so the locked
rows' benches (regulation, population, model) start first and the 10 us ramp,
the longest single run, starts after 37 minutes and ends the spec check. The
spec check is close to its CPU floor on six cores (376 minutes over 6 is 63
minutes). 30 minutes on 8 cores needs the sum of runs near 200 minutes. On a
2-core machine the same CI would take over three hours.
