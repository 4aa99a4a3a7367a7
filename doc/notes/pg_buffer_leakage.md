# Buffer leakage at ff_hot

## What was seen
With PG low at VOUT 0.9 V, the detector drew 231 nA at ff_hot, against 65 nA at tt. The buffer alone took 145 nA of it.

## Cause
The first cut of pg_buffer used lvt devices at 0.15 and 0.35 um. Their off-state leakage at 70 C, mainly in the output pfet, was far above the idle budget.

## Fix
The buffer now uses regular-Vt devices at 0.5 um. Its leakage is 4 pA at ff_hot, and it still drives PGV low after a step to 0.65 V at ss_cold. Keep lvt devices out of any VOUT-domain gate that sits idle for long.
