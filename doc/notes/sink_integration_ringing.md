# Load sink current rings in the testbench

## Seen

The current through the VOUT source alternated by about 1 uA between adjacent time points at every code, although the node voltages were smooth.

## Cause

VOUT is held through 100 ohm with tens of femtofarads on the node, a time constant of a few picoseconds against 20 ns time steps. The trapezoidal rule is not damped for such a stiff node, so the current oscillates from step to step.

## Fix

The testbench sets `.option method=gear`. The window averages were close to correct before the change, but the code currents are now free of the oscillation.
