# Core layout: LVS refuses the wire estimates

## Failure
LVS of the comparator and of the non-overlap generator (signoff/comparator.toml, signoff/nonoverlap.toml) fails with "the schematic holds ideal elements, which can't be drawn", naming the *_wire_est capacitors of cells/comparator.sp and cells/nonoverlap.sp.

## Cause
The estimated wire loads are cparasitic elements in the cell netlists. They were added for schematic simulation before the cells were drawn, and LVS compares the layout with the same netlist.

## Fix
Not done. Once a block is drawn its estimates come out of its cell netlist, because the extracted netlist carries the real wiring. `signoff extract`, which runs the match but does not refuse them, matches both layouts.
