# Load sink table not written

## Seen

ngspice reported `Option 'singlescale' not possible` and `Vectors code and code have different lengths`, and no `sink_codes.txt` was written.

## Cause

With `wr_singlescale` set, `wrdata` writes the scale of the current plot in the first column. The 16-value vectors were created in the transient plot, whose scale is the time vector.

## Fix

The testbench calls `setscale code` before `wrdata`, so the code column becomes the scale of the table.
