# Output detector tail at five times its current

## Symptom

vout_detect's tail was written as a 1u/1u device and commented as one finger of the ibias mirror at 1 uA. The mirror's unit is a 1u/5u finger (XMB in the comparator, 5 uA in five fingers), so the short tail carried about 5 uA from vcore, all of it in the no-load current.

## Fix

The tail is one 1u/5u finger, 1 uA as its comment says. The detector only steers the start-up segment of S3 near 1.05 V at vout, so its slower response costs nothing at regulation.

## Result

The noload bench at tt and 3.63 V (`signoff sim signoff/halfrail.toml noload --corner tt --at vdd=3.63`, extracted core, schematic detector and stage) gives 60.90 uA against 62.9 uA in the CI run of cc42177, with 58.09 uA idle and a 282 pC refresh every 95.2 us. That run already has S4 at 450 um (doc/notes/stage-s4-resize.md), so the 2.0 uA saved belongs to both changes. The start-up at tt (0.774 us, peak 1.228 V) and at ss_hot (1.148 us), where the detector enables the main segment of S3, are as before.
