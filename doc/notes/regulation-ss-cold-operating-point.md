# Regulation bench: operating point at ss_cold falls back to a transient one

## Failure
In the CI run of 17da348 (.ci/run on a clean clone) the regulation bench's corner run at ss_cold printed "Note: Transient op started", which the bench treats as a failure (halfrail/regulation.py), so the trimmed means, ripple, efficiency and start-up rows had no ss_cold value. The trim read at ss_cold and the other corners ran through. `signoff sim signoff/halfrail.toml regulation --corner ss_cold` repeated it: dynamic gmin stepping, true gmin stepping and source stepping all failed.

## Cause
The start-up run begins with every node of the whole converter at rest (vout, the top and bottom plates held at 0 V by .ic, en low) and asks ngspice for an operating point of a circuit full of latches at -40 C, where the nodes between off devices see leakage conductances of 1e-18 S and less. Whether Newton finds it depends on the path, not on the circuit: on copies of the deck cut to 1 ns (plain ngspice, ss_cold), the same operating point converged without `rshunt=1e12`, with `gminsteps=200`, or with the comparator's schematic in place of its extraction, and failed with the configuration's options and the second drawn comparator. That is why it appeared with the new layout and not before. No option was found that makes it sure.

## Fix
The start-up run no longer asks for an operating point. It starts with `uic` from every node at 0 V, and the deck's rails rise from 0 in 20 ns (`rail0=0` in benches/regulation.sp, `power_up_from_zero` in halfrail/regulation.py), 0.18 us before en. The first 220 ns of that power-up ran at all four corners (plain ngspice, 50 ps ceiling): bias_ok and pass were high by 0.1 us, p1 never rose above 6 uV before en, S1 and S4 stayed off, vout stayed under 0.4 mV, and the converter started on en. This is the converter's real power-up, so the start-up figures still run from the enable edge at 0.2 us. The mismatch samples' runs, which start near regulation from an operating point with the rails present, are unchanged.
