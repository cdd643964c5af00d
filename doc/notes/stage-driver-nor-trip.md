# Gate-driver interlock trips higher than its comments said

## Symptom

The comments in cells/gate_driver.sp said that the phase-1 NOR (a1) and the S4 NOR (a4) trip near 0.8 V on the opposite switch gates, below the point where S3 or S4 can still conduct, and that the S1 sense trips within 0.8 V of vin. No bench measured either.

## Measurement

benches/driver_trip.sp forces the switch gates from the bench, sweeps one interlock input at a time by .dc, and prints the gate voltage at which the NOR or sense output crosses half of vin (schematic driver, `signoff sim signoff/halfrail.toml driver_trip --corner C`):

| Trip | ss_cold | ss_hot | tt | ff_cold |
|---|---|---|---|---|
| a1 on g4 | 1.203 V | 1.264 V | 1.339 V | 1.423 V |
| a1 on g3 | 1.263 V | 1.329 V | 1.412 V | 1.505 V |
| a1 on g3s | 1.157 V | 1.213 V | 1.279 V | 1.349 V |
| a4 on g2 | 1.161 V | 1.216 V | 1.283 V | 1.354 V |
| s4 sense on g4 | 1.355 V | 1.423 V | 1.536 V | 1.671 V |
| s1 sense on g1 | vin - 1.09 V | vin - 0.94 V | vin - 1.05 V | vin - 1.15 V |

The two narrow nMOS inputs win against the wide pMOS stack by less than the comments assumed, so the NORs let go at 1.16 to 1.51 V. On g2, g3 and g3s that is still below vout + 0.9 V, where S2 and S3 stop, so those inputs do what the comments claimed. On g4 it is well above the 0.4 V at which S4 stops.

## Consequence and fix

The interlock alone does not hold S1 and S2 off until S4 has stopped. The order at the switches still holds, because the rest of g4's fall (about 0.3 ns from 1.3 V) is shorter than the NOR and the taper behind it. The overlap charge from the channel currents, the measure that matters, stays below 0.2 fC at every corner and with the S3 request 0.5 ns early (overlap_charge and overlap_charge_s3_early on the stage benches). The comments now give the measured trips. We did not resize the NORs, because that slows the phase change and lengthens the dead time at ss_hot, which already sits at 1.3 to 1.4 ns against 1.5 ns.
