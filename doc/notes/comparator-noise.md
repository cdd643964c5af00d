# Comparator noise

ngspice has no periodic noise analysis and its devices are silent in transient, so the comparator noise is an estimate from .noise (benches/comparator_noise.sp). fb sits at vref, so the preamplifier is balanced, and the decision stage holds its state (see comparator-noise-bench-balance.md). The noise at the preamplifier output over its own roll-off, divided by its gain, is the noise that the decision stage sees, referred to fb. The divider halves are rppd, and the bench first checks that one rppd makes the thermal noise of a plain resistor of the same value, because the kit's resistor is a compact model.

## Contributions
We read each device's share from the noise2 plot (print all after .noise). With the 10u/1u bleeds at 5 uA, the bleeds (XMC1, XMC2) were the largest terms, then the input pair (XM1, XM2), then the diodes (XM3, XM4). The bleeds ran in weak inversion, so each injected about as much current noise as an input device. Note that the per-device totals that ngspice prints for the PSP model do not add in quadrature to the total, because the induced gate noise is correlated with the channel noise, so we used them only to rank the sources.

## Fix
- The bleeds are 3.5u/2u in strong inversion, so their current noise is a fraction of the input pair's.
- The input-referred noise over the preamplifier bandwidth falls roughly as one over the square root of its gain, because the gain-bandwidth product is held by the input pair. The gain went from 4.8 to 7.2 at tt with a 15 uA tail and 7 uA bleeds. The previous cell gives 0.376 mV at tt on the same bench.

| Corner | Noise at fb | Gain | Bandwidth |
|---|---|---|---|
| tt | 0.296 mV | 7.15 | 81 MHz |
| ss_cold | 0.254 mV | 7.37 | 79 MHz |
| ss_hot | 0.372 mV | 6.16 | 77 MHz |
| ff_cold | 0.240 mV | 7.94 | 89 MHz |

The figures are from the schematic. The row is 0.3 mV. tt meets it with little margin, because the smaller input pair (comparator-input-capacitance.md) cost about 0.02 mV, and ss_hot misses it (0.372 mV), because the gain is lowest there. The output spectrum falls more slowly than one pole above the bandwidth, and the sum runs to 10 GHz, far past what the decision stage can follow, so the estimate errs on the safe side.
