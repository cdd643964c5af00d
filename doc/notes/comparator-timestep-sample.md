# Comparator bench: time step too small on a mismatch sample

## Failure
With the cross-coupled loads at exactly twice the diode (b = 2.0), the triangle run of sample 1 at tt stopped at 4.58 us with "Timestep too small, trouble with node vcore", so that sample gave no delay or hysteresis. The same message came up in a few scratch runs with part of the mismatch switched off. Later, 3 of 40 mismatch samples of the comparator bench at a slow corner stopped with the same message.

## Cause
The triangle and the bias-monitor ramp ran without a step ceiling, so ngspice took steps of up to 10 ns (the print step). The decision stage flips during the triangle, and a flip inside such a step is the failure that the whole-converter decks showed: Newton iterates run away in the PSP models, which have no voltage limiting, and every smaller retry starts from the bad point. The node named in the message is only the first unknown of the matrix. The step run already had 10 ps steps and never stopped.

## Fix
The triangle and the bias-monitor ramp of benches/comparator.sp now run with a 1 ns ceiling. We compared the ceilings on the extracted comparator of the fourth drawn attempt (not kept, layout-comparator-delay.md) at ss_cold (nominal run, scratch copy of the same deck):

| Ceiling | hysteresis_mv | delay_5mv_ns | delay_1mv_ns | bias_ok_trip_ua | CPU |
|---|---|---|---|---|---|
| none | 4.044 | 5.250 | 11.166 | 1.259 | 111 s |
| 1 ns | 4.051 | 5.249 | 11.143 | 1.262 | 143 s |

A 200 ps ceiling at ss_hot (signoff sim) moved the hysteresis from 4.933 to 4.944 mV and the delay from 5.988 to 5.983 ns, but took about 270 s a run, so it was not kept. At 1 ns the figures moved by at most 0.007 mV and 0.023 ns, at 1.3 times the CPU time.

The bench then ran on 40 mismatch samples at ss_cold (see doc/crossings.rst).
