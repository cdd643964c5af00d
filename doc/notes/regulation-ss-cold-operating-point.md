# Regulation bench: operating point at ss_cold falls back to a transient one

## Failure
In the CI run of 17da348 (.ci/run on a clean clone) the regulation bench's corner run at ss_cold printed "Note: Transient op started", which the bench treats as a failure (halfrail/regulation.py), so the trimmed means, ripple, efficiency and start-up rows have no ss_cold value. The trim read at ss_cold and the other corners ran through.

## Cause
Not found yet. The run passed in the previous CI run, and the change since then that touches this deck is the second drawn comparator layout (two-finger bleeds, wider XMT3), simulated from its extraction. The earlier operating-point failure and its cure are in operating-point-fallback.md.

## Fix
None yet. The next step is to run the ss_cold corner deck from build/signoff/halfrail/spec/regulation/ss_cold/corner/run.sp alone and bisect the operating point (gmin and source stepping, the .ic nodes, the comparator's bias nodes).
