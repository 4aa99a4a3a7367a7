# Power-good low after a fast drop above the falling threshold

## What was seen
In pglow, VOUT drops from 1.98 V to 1.0 V in 1 us, which ends above the falling threshold of about 0.95 V. PG and PGV went low at every corner all the same. PGV reached -3 to -8 mV, was still low 10 us after the drop at tt and ss_cold, and was back at VOUT 20 us after it at every corner (`signoff sim signoff/overt.toml pglow --corner tt,ss_cold,ff_hot --at vdd=0,1.62,1.98`, and `--corner tt --at temp=0,70`). Runs at VDDT 1.62 V with the low-VOUT guard taken out of the bench went low in the same way, and with the guard in, its node stayed under 1.6 mV.

## Cause
The tap fell to 0.360 to 0.365 V, about 60 mV beyond its settled 0.42 V and under VREF, so the comparator saw a fall. This is the drift of the note Tap drift after a fast step: the charge that the comparator pair's gate takes at the step comes back over about a microsecond. For the 38 mV tap step of pgdet it is 5 mV, and for this step of about 0.41 V at the tap it is larger than the 20 mV that the hysteresis leaves.

## Fix
None yet. pgdet steps VOUT by about 0.1 V at most while PG is high, and no row covers drops of this size. Whether VOUT can fall this fast in the macro depends on the load steps of the power island, which the specification does not state.
