# Stage bench read from an unchecked start

## Symptom

The stage bench started from `.ic` on vout, the top plate and the bottom plate, but its post never checked that the run began there. Where the operating point fails, ngspice falls back to a transient operating point, drops the `.ic` and starts the converter from an empty output (doc/notes/operating-point-fallback.md). stage_rout, the dead time, the S4 lead and the plate rows would then have been read from a start-up from 0 V without any sign in the report. The detector's `ok` was also held high by an ideal 0 V source on `okb`, which is a source inside the IP.

## Fix

- The deck sets its `.ic` from one parameter (`vstart`, vin/2 - 0.23 V) and drives a bench-side copy of it (`start_ref`, saved as `ic_vout`). The post takes `--vstart-from ic_vout` and fails when the first sample of vout is more than 20 mV from that column, or when the column is missing.
- `ok` and `okb` come from two lv inverters on vcore, sized as the detector's output inverter, with the first input tied to vcore. The shifter for `hok` therefore sees a real driver and real edges as vcore settles.
- tests/test_figures.py holds a table started from 0 V, which must fail, and one without the `ic_vout` column, which must fail too.

The same change went into the S3-early variant (benches/stage_s3_early.sp). input_transient and input_short still have no start check.
