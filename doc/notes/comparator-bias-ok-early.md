# Comparator: bias_ok valid before the comparator

## Failure
At ss_cold with vcore ramped in 100 ns, bias_ok rose at 0.62 V of vcore, while the decision stage resolved only near 0.9 V. The clock gate would have taken pass for a valid decision for about 25 ns.

## Cause
The replica leg that fed the pull-up (pMOS diode over an nMOS with its gate at vref) carries half of its current at far less headroom than the decision stage needs. The decision stage needs the preamplifier's pMOS diode, its own input device and its tail in series.

## Fix
The bias check has its own leg: a mirrored nMOS, an nMOS diode and a pMOS diode in series, whose pMOS gate drives the pull-up at three times the leg current. bias_ok now rises at 0.93 V of vcore at ss_cold (0.79 V on a 10 us ramp), and MF holds the decision stage in skip until it does. The pull-down is a long nMOS with its gate at vref instead of vcore, so the trip point does not move with the rail. It lies between 1.0 and 2.3 uA of ibias over the four corners.
