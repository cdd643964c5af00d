# Operating point lost under .ic

## Symptom

In a signoff run, the regulation bench's third mismatch sample at tt started its corner run from vout = 0.3 mV, although the deck sets `.ic v(vout)=1.178`. The 5 mA window then fell inside a start-up, and the run printed 114 mV of ripple and a mean that belonged to no steady state. Nothing in the run failed.

## Cause

With the options reduced to `method=gear itl1=1000`, the operating point failed in dynamic gmin stepping, true gmin stepping and source stepping. ngspice then falls back to a transient operating point ("Transient op started"), which drops the .ic and leaves every latch where the fallback puts it. The same deck with `rshunt=1e12` converged in dynamic gmin stepping and held vout at 1.178 V; `gminsteps=100` did not help (plain ngspice on copies of the run, 20 ns each). Earlier, on the trim run at ss and 25 C, the operating point failed without itl1 and rshunt and passed with either.

## Fix

- The configuration's options are `method=gear itl1=1000 rshunt=1e12`. rshunt puts 1 TOhm from every node to ground, picoamperes in all.
- The regulation bench fails a run whose log holds "Transient op started".
- The posts of the loop, load step, no-load and enable-gap decks take `--vstart`, and fail when the first sample of vout is more than 20 mV from the deck's .ic.
