# Comparator: self-biased buffer starved at ss_cold

## Failure
With the buffer tail at 0.15u/2u, the comparator took 7.0 ns for 5 mV of overdrive at ss_cold against a limit of 5 ns. The output buffer alone took about 3.5 ns, and its rest current was 0.1 uA in one state.

## Cause
The tail gate sits at vcore less the mirror diode's source-gate voltage. At 1.08 V with slow, cold devices that leaves the tail barely above its threshold, so the current that charges the buffer output is a small fraction of its value at tt.

## Fix
The tail is now 0.3u/1.3u and the mirror 0.5u/0.2u, and the output inverter was halved (0.3u/0.6u) to reduce the load on the buffer output. The delay at ss_cold is 4.7 ns. The cost is current at the other corners, because the same tail carries about 5 uA at tt and about 13 uA at ff_cold (the comparator then draws 37 uA from 1.32 V). A mirror ratio above one was faster still but drew 30.5 uA at tt, so it was not kept.
