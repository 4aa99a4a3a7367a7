# RF runs slowed by the divider's resistor units

## Seen

The first harvest run of the whole macro at tt had used 18 CPU minutes and was still running, against about 1.3 minutes for the chain and match alone.

## Cause

Every res_xhigh_po is a subcircuit whose body resistance is an expression of the voltages across it, and ngspice evaluates it at every time step. Short 0.3 us runs gave 4 s for the chain alone, 41 s with the 20-unit divider and about 10 s with three resistors, so each resistor instance costs several MOSFETs.

## Fix

The divider is simulated as three bodies (the 2 Mohm hysteresis unit, 11 units and 8 units in series) and the bias resistor as one body of two units. The layout still draws equal 2 Mohm units, and LVS merges series resistors. The detector rows were rerun at tt with 20 samples at both VDDT ends and gave the same thresholds (0.988 to 1.013 V rising, 50 mV hysteresis). The internal time step of the RF benches stays at 1/64 of a carrier cycle, because a coarser step made the interpolated output uneven, which the RF measurement refuses.
