# Output detector tail at five times its current

## Symptom

vout_detect's tail was written as a 1u/1u device and commented as one finger of the ibias mirror at 1 uA. The mirror's unit is a 1u/5u finger (XMB in the comparator, 5 uA in five fingers), so the short tail carried about 5 uA from vcore, all of it in the no-load current.

## Fix

The tail is one 1u/5u finger, 1 uA as its comment says. The detector only steers the start-up segment of S3 near 1.05 V at vout, so its slower response costs nothing at regulation.

## Result

See the table in doc/notes/stage-s4-resize.md for the no-load and start-up runs made after both changes.
