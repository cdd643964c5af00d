# Comparator noise bench: decision stage at its balance point

## Failure
The noise bench gave 0.40 mV at tt with a preamplifier bandwidth of 159 MHz, and small changes anywhere in the cell moved the bandwidth between about 85 and 175 MHz and the noise by 20%.

## Cause
The bench puts fb exactly at vref, and the operating point then often settled on the balance point of the decision stage (la and lb equal within 30 uV), not on a held state. At that point the cross-coupled loads are a negative resistance, which couples into pa and pb through the gate-drain capacitance of XM7 and XM8. The small-signal gain and noise were taken around a state the circuit never holds.

A second, smaller error was in the sum. Each frequency step was weighted by the density at its upper end, which reads a falling spectrum low. On an RC network it gave 0.972 of kT/C.

## Fix
- A nodeset starts la high and lb low, and the bench fails unless pass ends within a tenth of vcore of a rail. It first asked for la and lb at least 0.2 V apart, but the decision stage that no longer latches (comparator-hysteresis-current.md) holds them only about 40 mV apart (schematic, ss_cold), and the state is held by the output instead.
- The sum uses the trapezoid rule. A plain 100 kOhm and 1 pF network is summed by the same rule on the same grid and must give kT/C within 2% (ktc_noise_ratio, 1.0009 at every corner), else the bench fails. The old rule reads 0.972 there.

With the fixed bench the previous cell gives 0.376 mV at tt (bandwidth 93 MHz) instead of 0.40 mV.
