# Model rows read as missing their unit prefix

## Failure
The first model bench with the fitted lag, setup and phase-2 latency at ss_hot (`signoff sim signoff/halfrail.toml model --corner ss_hot`) printed vout_error_mv = 0.3148 and vout_error_5ma_mv = 0.1609. signoff judged neither row and reported that each "seems not to be printed in mV".

## Cause
signoff takes a figure far under its limit as one printed without its unit's prefix. With the model this close to the transistors, the mean differences (0.31 and 0.16 mV) fell that far under the 10 mV limit, while 0.45 mV at ss_cold was judged.

## Fix
The model bench lists vout_error_mv, vout_error_5ma_mv and both ripple errors in as_printed (signoff/halfrail.toml). They are printed in mV and percent by halfrail/modelbench.py, and tests/test_svmodel.py checks their known answers.
