# Empty rows in the model's table

## Symptom

The first runs of the SystemVerilog model wrote the header line and then 40,000 empty lines. Writing the rows also took longer than stepping the loop.

## Cause

Each number was formatted by a function that returned `value < 0 ? $sformatf(...) : $sformatf(...)`. In Icarus 13 a conditional operator whose arms are strings yields an empty string, with no warning. The space flag of ngspice's `% .10e` format is not supported either (Icarus prints the format back with a warning), and one `$sformatf` a field made a row cost more than 100 steps of the loop.

## Fix

The row is written by a single `$fwrite` with `%17.10e` fields, each followed by a space. A positive number is 16 characters wide and gets one pad space where ngspice prints its sign space, and a negative one fills the 17 characters, so the columns match the wrdata files of the benches. Writing the 40,000 rows of a 4 us run took 4.4 s before and 0.3 s after.

The schedule reader met the same kind of fault. Building the uncommented part of a line one character at a time, as `{body, line[i]}`, made vvp stop with a segmentation fault, and a string `?:` returned nothing again. It now finds where the comment or line end starts and takes `substr` up to there, inside a plain if.
