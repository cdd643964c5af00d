# Comparator: delay at ss_cold on 1.08 V

## Failure
With the wire estimates in the cell, 5 mV of overdrive took 4.76 ns at ss_cold, and 4.68 to 5.18 ns on the three mismatch samples. We wanted 4.0 ns nominal and 4.5 ns on the samples, to leave room for the drawn core.

## Cause
A scratch deck timed each stage on the skip step (fb crossing its trip point, la crossing lb, bo at mid-rail, pass at mid-rail):

| Stage | Before | After |
|---|---|---|
| preamplifier and decision stage | 2.39 ns | 2.16 ns |
| output buffer | 1.62 ns | 0.90 ns |
| output inverter | 0.72 ns | 0.56 ns |
| skip step, total | 4.74 ns | 3.62 ns |
| pass step, total | 4.51 ns | 3.76 ns |

Three things made the slow stages:
- The buffer input pair (XM13, XM14) at 0.13 um needs about 0.5 V of gate-source voltage at ss_cold, while the low side of the decision stage sits near 0.44 V. In the pass state the self-biased tail then collapsed to 0.1 uA, and every skip decision had to restart it.
- The decision-stage tail (XMT2) sat at 0.09 V, in triode, because XM7 and XM8 need about 0.5 V at 0.15 um and the preamplifier outputs sit only 0.44 V below the rail.
- The 10 um bleeds put most of the preamplifier output capacitance on pa and pb.

Note that sg13_lv_nmos has a strong reverse short-channel effect. At ss_cold a 3u/0.3u device carries ten times the current of a 3u/0.15u device at 0.44 V of gate voltage. pMOS shows little of it.

## Fix
- XM13 and XM14 are 0.3 um long, so the buffer keeps current in the pass state, and its tail (XMT3) is 0.45 um wide.
- The bleeds are 3.5u/2u in strong inversion, which removes about 15 fF from pa and pb.
- The decision-stage tail is 14 uA, and the output inverter is 0.45u/0.8u.
- The preamplifier gain rose from about 4.8 to 7.4 at ss_cold, so the decision stage sees a larger overdrive.

XM7 and XM8 stay at 0.15 um. At 0.3 um they were faster by about 0.1 ns but the hysteresis rose from 4.8 to 6.1 mV between ss_cold and ss_hot. The pass step is now the slower one at ss_cold (3.76 ns), and ss_hot is slower than ss_cold (4.25 ns, samples 4.32 to 4.40 ns). The three samples at ss_cold give 3.88 to 4.08 ns.
