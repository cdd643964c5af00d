# Divider: operating point stalls with the default solver

## Failure
With 398 rppd pieces, ngspice's default sparse solver reported a singular matrix at some codes, gmin and source stepping failed, and the transient operating point ran for more than 15 minutes of CPU at code 11 at tt before it was stopped. At ss_cold some DC sweeps took 11 to 49 s each.

## Cause
Each rppd instance brings internal head and thermal nodes that are only weakly tied to the rest of the circuit, which the default pivoting handles badly.

## Fix
The divider bench sets `.options klu`, and reads each code from one operating point instead of a DC sweep (the divider is linear, so the vout at which fb is 0.600 V is 0.6 V over the ratio at 1.2 V). Every operating point now converges, and the bench takes about 25 s of CPU at each corner. Note that KLU must not be used for .noise on these machines.
