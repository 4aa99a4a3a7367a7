# PG stayed high after a step to 0.65 V

## What was seen
At ss_cold with VDDT at 1.62 V, PG stayed at 1.62 V for the whole 40 us after VOUT was stepped from 1.0 V to 0.65 V. PG_V had fallen within 3 us, and PGV was low.

## Cause
With PGB_V at 0.65 V, the lvt pull-down on the latch node (1/0.15) carried about 1.2 uA, while its cross-coupled load (pfet_01v8, 0.42/2) could supply about 3 uA. The latch could not flip. The guard did not help, because its trip was near 0.57 V at this corner.

## Fix
The loads were lengthened to 0.42/15, the pull-downs widened to 3/0.15, and the guard inverter re-ratioed to pfet 0.42/4 against nfet 0.42/2. The guard now trips between 0.57 and 0.71 V over corners and VDDT. At ss and 0 C the pull-down exceeds the load current by 3.3 at the 0.59 V trip with VDDT 1.62 V, and by 3.5 at VOUT 0.62 V with VDDT 1.98 V. If you change either supply range, rerun the three brown-out steps at ss_cold with both VDDT values.
