# Comparator layout after the resize

## Failure
After the resize, LVS found 31 pMOS in the layout against 17 in the schematic, with la and lb unmatched, and DRC reported LU.b (N+ active more than 20 um from a substrate tie) at two places in a block of 11659 um2.

## Cause
- The cross pair XM11 and XM12 has 2.36 um in 8 fingers, so 0.295 um a finger. That is off the 10 nm grid, and the PCell then draws the fingers without contacts, which cut the devices apart.
- The long bias mirrors (l = 5 um, up to 15 fingers, 82 um) sat in two long rows with taps only at their ends.

## Fix
- XM11 and XM12 are each drawn as 4 fingers of 0.30 um and 4 of 0.29 um in parallel, which is 2.36 um in total, and the four parts are mirrored about the centre of the decision stage.
- The mirrors are cut into parts of at most five fingers, each between two substrate taps, and the block is folded into six stacked stages: preamplifier, decision stage with the buffer and inverter beside it, bias monitor, and three rows of bias mirrors.
- The block is now 4778 um2 with zero DRC errors and an LVS match.
