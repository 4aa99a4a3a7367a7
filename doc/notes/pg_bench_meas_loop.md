# Step checks that passed with failed measurements

## What was seen
A version of the bench that checked the three brown-out steps in a control-language `while` loop printed low_ok = 1 although all nine measurements in the loop had failed.

## Cause
The `$&` substitution of vectors made inside the loop failed with "no such variable", so every `meas` in the loop failed. The `if` that compared PGV against a limit built from one of those vectors then evaluated as false, and low_ok kept its passing value.

## Fix
The steps are written out one by one with numeric window limits. Every measured value is preset to a failing one before its `meas`, and each limit in an `if` is a plain number or a vector that is certain to exist. When you edit the bench, run it once with VOUT held below the threshold and check that every figure fails.
