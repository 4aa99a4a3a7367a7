# Load sink measurement lines read as figures

## Seen

The sign-off summary listed a figure named `current` next to `inl_lsb` and `dnl_lsb`.

## Cause

The first testbench averaged each code with `meas tran current avg`, and ngspice prints every measurement as `current = value`. Every printed `name = number` line is judged as a figure.

## Fix

The testbench now linearizes the VOUT source current and takes `mean()` over each window, which prints nothing. A short transient is caught by a length check, and then no table is written, so the linearity script fails on the missing table.
