CPU budgets
===========

The whole-converter decks whose figures are means, ripples, peaks and recovery
times (loop, regulation, load step, enable gap, vin alone) run with a 70 ps
ceiling on the time step; the stage, gate-edge, core-rail ramp, input and
no-load decks and the model's block decks keep 50 ps
(doc/notes/loop-convergence.md). The figures below are wall times of single
runs in the CI run of cc42177 on a clean clone (8 cores, eight ngspice runs
sharing them, each on one thread), read from the run folders' file times, so a
run's CPU time is somewhat less. A 35 ps check run of the 10 us ramp (plain
ngspice, outside signoff) shared the machine for the first 18 minutes of it.

.. list-table::
   :header-rows: 1

   * - Bench
     - Simulated
     - Wall time a run
     - Runs in CI
     - Sum
   * - regulation, corner (trim read, then power-up from zero, start-up, four loads and efficiency in one run)
     - 2 us and 8 to 9 us
     - 18 to 22 min
     - 4
     - 81 min
   * - regulation, mismatch sample (trim read and the four loads only)
     - 2 us and 5 us
     - 13 min
     - 3
     - 39 min
   * - population (comparator, divider and a short stage run a sample, nine model runs)
     - short
     - 1.2 to 1.6 min
     - 40
     - 52 min
   * - vcore_ramp_slow (vcore ramped in 10 us, ff_cold and ss_cold)
     - 10.5 us
     - 21 min
     - 2
     - 42 min
   * - enable_gap (en low for 1 us under 5 mA)
     - 3.2 us
     - 6 to 8 min
     - 4
     - 28 min
   * - model (block runs, a 2 us transistor loop, the model at the loop's point and six loads)
     - about 0.9 us of blocks and 2 us of loop
     - 5 min
     - 4
     - 20 min
   * - loop (1 mA, code 8)
     - 3 us
     - 4 to 5 min
     - 4
     - 18 min
   * - vin_alone (1 us ramp and 100 ns ramp)
     - 2 us and 1 us
     - 1.3 to 2.4 min
     - 8
     - 14 min
   * - loadstep (0.5 to 5 mA)
     - 2 us
     - 3 min
     - 4
     - 12 min
   * - comparator (four corners' and three samples' trip points and delay)
     - short
     - 1.5 to 1.9 min
     - 7
     - 12 min
   * - vcore_ramp (vcore ramped in 100 ns, ff_cold and ss_cold)
     - 2.5 us
     - 5 min
     - 2
     - 10 min
   * - gate_edges, stage, noload, input_transient, input_short
     - short to 3 us
     - 1.4 to 5.4 min
     - 4, 4, 1, 1, 1
     - 26 min
   * - phases, divider, comparator_startup, comparator_noise, units
     - short
     - under 0.5 min
     - 4 each
     - 3 min

The spec check of signoff/halfrail.toml summed 357 minutes of runs and took
2947 s (49 minutes) on 8 cores; its two faults (the stage at the four corners
with S2 at a tenth, vin_alone at the four corners without a shifter's hold)
took 171 s, the tests 2 minutes and the four drawn-block configurations about
5 minutes. The whole CI run took 3613 s (60 minutes) against the 45 minutes
aimed at. A second CI run, of 6fc3214 (documents only after cc42177) with nothing else on the machine, took 3476 s (58 minutes; the spec check 2762 s) and gave the same value for every halfrail figure. The earlier CI runs took 4155 s, 3804 s and 4602 s.

What changed since the 4602 s run: the core-rail ramps run at ff_cold and
ss_cold only, which design review R2 names (two 10.5 us runs of about 21 minutes
fewer), and the 70 ps ceiling, which took 20 to 23 % off each loop run. What is
left: the regulation bench is a third of the CPU, and the 10 us ramp starts
late in signoff's order and ends the run. Under 45 minutes needs about 90 more
minutes of runs off the sum, for example by a regulation corner run without the
0.5 mA window at the corners where it does not bind; that has not been done. On
a 2-core machine the same run would take about three hours.
