CPU budgets
===========

The specification aims CI at 30 minutes on 8 cores. It is not reached: the CI
run of 158c2a6 on a clean clone with an empty HOME took 4171 s (70 minutes).
The figures below are wall times of single runs in that run, read from the run
folders' file times (first file to last), with six ngspice runs of the whole
converter and two of the drawn blocks sharing the 8 cores, each on one thread.

The whole-converter decks whose figures are means, ripples, peaks and recovery
times (loop, regulation, load step, enable gap, vin alone) run with a 70 ps
ceiling on the time step; the stage, core-rail ramp, input and no-load decks
and the model's block decks keep 50 ps (doc/notes/loop-convergence.md). The
loop, regulation and core-rail ramp decks run on KLU, which gave the figures
of Sparse 1.3 (the loop deck within 0.1 mV at tt, ss_hot and ff_cold; the
100 ns and 10 us ramps at ff_cold to the fourth digit).

.. list-table::
   :header-rows: 1

   * - Bench (signoff/halfrail.toml)
     - Runs in CI
     - Wall time a run
     - Sum
   * - regulation (trim read, then start-up, four loads and efficiency; samples: trim read and loads)
     - 7
     - 9 to 16 min
     - 87 min
   * - population (comparator, divider, clock gate, stage and units decks a sample, nine model runs)
     - 40
     - 1.5 to 1.8 min
     - 67 min
   * - vcore_ramp_slow (11.05 us at ff_cold and ss_cold)
     - 2
     - 18 to 19 min
     - 37 min
   * - model (block runs at the corner and at 3.3 V, 1 mA and 5 mA transistor loops, the model)
     - 4
     - 7 to 8.5 min
     - 31 min
   * - enable_gap
     - 4
     - 5 to 7 min
     - 25 min
   * - loop
     - 4
     - 3.5 to 4.2 min
     - 16 min
   * - vin_alone, loadstep, stage, stage_s3_early, vcore_ramp, noload, input_transient, input_short, units, comparator_startup
     - 34
     - under 5.2 min
     - 61 min

The spec check of signoff/halfrail.toml summed about 324 minutes of runs and
took 3349 s; its four faults took 601 s. The tests took about 3 minutes and
the layout under a minute. The drawn blocks' configurations ran beside it on
two cores: clock_gate 740 s of spec (gate_edges with its bisection, 31 runs a
corner), comparator 434 s (with its mismatch samples and the noise estimate,
moved there from halfrail.toml), divider and nonoverlap a few minutes each.
The sense-amplifier clock gate adds a [[fault]] that reruns gate_edges at every
corner. In `signoff run signoff/clock_gate.toml -j 2` on this machine (not the
CI run) its spec took 861 s and the fault 924 s.

What changed since the 3613 s run of cc42177: halfrail.toml no longer repeats
the comparator, gate_edges, phases and divider rows that the block
configurations judge on the same extraction; KLU; a start-up window 0.5 us
shorter; the block configurations beside the whole converter. What was added:
the model's 5 mA loop and its 3.3 V fit (about 11 more minutes of runs), the
clock gate deck in the population (about 15), the S3-early stage deck (11),
the bisection in gate_edges, and two more faults. Load windows scaled to each
corner's pulse spacing were tried and dropped, because at ss_hot a window held
a single burst (doc/notes/regulation-window-scaling.md); with them back at the
ff_cold length the ss_cold and ss_hot corner runs each take about 3 minutes
more than in this run.

What is left: the regulation bench and the population are half of the CPU,
and the 10 us ramp starts late in signoff's order and ends the spec check. 30
minutes on 8 cores needs the sum of runs near 200 minutes. On a 2-core machine
the same CI would take over two hours, past CI's limit.
