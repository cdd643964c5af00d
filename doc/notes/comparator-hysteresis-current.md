# Comparator: hysteresis from a steered current

## Design
The decision stage no longer latches on its own. Its cross-coupled loads (XM11, XM12) are half the diode loads (XM9, XM10), so it is an amplifier, and its threshold mismatch moves the offset but not the hysteresis. The hysteresis comes from a small current (XMH, a 0.5u/10.5u mirror of ibias) that a pair of switches (XMS1, XMS2) sinks from pb while pass is high and from pa while pass is low. XMS2's gate is pass, and XMS1's gate is vref, the middle of the pass swing. The loop through the buffer, the inverter and the switches is regenerative, so pass snaps over once fb crosses a trip point, and the trip points sit 2 I(XMH)/gm(XM1) apart. Both terms are set by mirror ratios to ibias and by the input pair, which match well. The preamplifier gain and the decision stage no longer enter.

| Device | Change | Reason |
|---|---|---|
| XMH, XMS1, XMS2 | new | hysteresis current and its switches |
| XM9, XM10 | 2.4u in 8 fingers (was 1.2u in 4) | la and lb sit higher, so the buffer keeps current at ss_cold |
| XM11, XM12 | 1.2u in 4 fingers (was 2.36u in 8) | half the diode, no latch |
| XM13, XM14, XMT3 | 1.2u, 2.4u and 1.8u (was 0.6u, 0.6u and 0.9u) | faster buffer at ss_cold; XM14 is twice XM13 against the 2:1 mirror, so bo switches at la = lb |
| XMR3 | 3.4u (was 3.5u) | the bleeds carry 3.5/3.4 of the 7 uA reference, which restores the preamplifier gain that the steered current takes from one diode |

The hysteresis rises with temperature, because gm/I of the input pair falls. On the schematic (benches/model_comparator.sp, plain ngspice, corner libraries without mismatch) it runs from 3.72 mV at ff_cold to 5.51 mV at ss_hot (4.47 mV at tt). With the first buffer a 0.5u/12u XMH spread less over the corners than a 1u/24u one (3.30 to 4.98 mV against 3.25 to 5.63 mV, a ratio of 1.51 against 1.73 between ss_hot and ff_cold), so the narrow device was kept.

Without XMS1 and XMS2 the same decision stage and buffer had a systematic offset of about -3.1 mV at tt, from the buffer's 2:1 mirror. XM14 at twice XM13 took it to 0.03 mV on the schematic.

## Spread on the schematic
The model fit's comparator deck at tt on the schematic, kit mismatch library, ngspice seeds 1 to 16 (plain ngspice, with the first sizes of this design: 1u/24u XMH, 4 and 2 finger decision loads, 0.6u XM13 and XM14):

| Cell | Hysteresis, 16 seeds | Standard deviation |
|---|---|---|
| kept cell before this change | 3.44 to 5.41 mV | 0.53 mV |
| steered current | 4.25 to 4.37 mV (14 seeds) | about 0.03 mV |

Seeds 11 and 13 found no lower trip, because their offset of about -8 mV moved it below the triangle's 0.59 V. That offset was the buffer's -3.5 mV plus the sample's own, and XM14 at twice XM13 removed the systematic part.

## Result
Extracted layout, signoff run of signoff/comparator.toml (DRC clean, LVS match, 5938 um2 against 4892 um2). The kept cell before this change is in brackets (layout-comparator-delay.md).

| Corner | delay_5mv_ns | hysteresis_mv | current_ua, worse state | current_skip_ua | noise_rms_mv |
|---|---|---|---|---|---|
| tt | 3.28 (4.50) | 4.20 (4.08) | 61.0 (52.6) | 53.0 | 0.234 |
| ss_hot | 4.85 (5.88) | 5.24 (4.71) | 48.9 (44.6) | 46.3 | 0.290 (0.295) |
| ss_cold | 4.71 (4.94) | 3.65 (4.11) | 42.5 (40.9) | 42.5 | 0.199 |
| ff_cold | 2.37 (3.66) | 3.45 (3.78) | 86.4 (70.4) | 67.5 | 0.194 |

The three mismatch samples at tt give 4.20 to 4.23 mV and 3.22 to 3.25 ns. Start-up is 0.090 to 0.095 us. The pass state now draws the most, because the wider self-biased buffer tail runs fully on there (8.4 uA more at tt, 16 uA more at ff_cold). The skip state, which the converter holds at no load, draws 53.0 uA at tt.

The population (signoff sim of signoff/halfrail.toml population at tt, 40 samples, model fit's comparator deck on the extracted comparator) gives 4.05 to 4.44 mV, mean 4.28 mV and standard deviation 0.087 mV, against 2.81 to 6.21 mV for the kept cell in CI. The error after trim is 4.5 to 12.0 mV (codes 4 to 8).

The loop at tt (signoff sim of signoff/halfrail.toml loop, drawn core extracted) regulates at 1.2143 V with 34.0 mV of ripple at 1 mA. The other loop, model and regulation figures were not rerun with this comparator.

The window is now set by the corners, not by mismatch. The least margin is 0.45 mV at ff_cold, and the hysteresis at fb follows gm/I of the input pair, so it rises with temperature by about 1.5 times from ff_cold to ss_hot.

## Tried and not kept
- First drawing (commit 1b3bc81: 1.2u diodes in 4 fingers, 0.6u cross loads in 2 fingers, 0.6u and 1.2u buffer pair, 0.9u XMT3, 3.5u XMR3, 0.5u/11u XMH). Signoff run of signoff/comparator.toml, extracted: delay 3.16 ns at tt, 4.98 ns at ss_hot, 5.39 ns at ss_cold and 2.20 ns at ff_cold; hysteresis 4.04, 5.07, 3.56 and 3.30 mV, samples 4.00 to 4.06 mV; noise 0.309 mV at ss_hot against 0.3 mV (gain 5.50). The first four population samples gave 4.09 to 4.16 mV before the run was stopped for the changes below. A probe of the extracted ss_cold run showed la and lb crossing 1.08 ns after fb, bo at mid-rail at 3.83 ns and pass at 5.32 ns. la and lb sat near 0.47 V, so the buffer's tail (tail3) was at 25 mV and its input pair barely conducted. The preamplifier gain in the noise bench was 5.50 at ss_hot against 5.98 for the kept cell, because with fb at vref the steered current flows in one diode.
- A pMOS buffer input pair with nMOS mirror loads, for the low la and lb (schematic, model fit's deck): 3.14 ns at tt and 4.10 ns at ss_hot, against 1.80 and 2.78 ns with the nMOS pair.
- Schematic probes at ss_cold (pass at mid-rail after fb crosses its trip point, skip step), from 2.87 ns: cross loads at 0.75 of the diode 2.62 ns, at 0.9 of the diode 2.60 ns, XM13 and XM14 twice as wide with a 1.8u XMT3 2.53 ns, the same with a larger output inverter 2.71 ns, XM13 and XM14 at 0.5 um 2.75 ns, and the wider buffer with the 8 and 4 finger decision loads 2.39 ns (kept).
- XMR3 at 3.42u gave 0.417 mV noise at ss_hot on the schematic against 0.410 mV at 3.4u (0.445 mV at 3.5u).
- XMH 0.5u/11u (commit 524696d, otherwise the kept cell). Signoff run of signoff/comparator.toml, extracted: hysteresis 4.03 mV at tt, 5.04 at ss_hot, 3.52 at ss_cold and 3.30 at ff_cold, with 0.30 mV of margin at ff_cold, so XMH was shortened to 10.5 um to centre the window.
