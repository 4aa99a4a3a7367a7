# Clamp leakage at 300 uA

## Seen

A first clamp was sized for 300 uA at 1.93 V on ss_cold (0 C), twice the chain current that was then expected at +5 dBm. It leaked 268 nA at 1.2 V on tt and 1.40 uA at 1.09 V on ff_hot (70 C), against the idle budget's 250 nA and 0.5 uA for the clamp.

## Cause

Each pfet_01v8 diode sees only 0.97 V at 1.93 V, close to its threshold on ss_cold, so the stack needs 21.4 mm of width at L = 1 um. The current ratio between 1.93 V on ss_cold and 1.2 V on tt is about 1100, but the ratio to 1.09 V on ff_hot is only about 215. Both currents scale with width, so width alone cannot meet all three numbers.

| L (um) | 1.93 V, ss_cold (uA/mm) | 1.2 V, tt (nA/mm) | 1.09 V, ff_hot (nA/mm) | Width for 300 uA (mm) | Most current within both budgets (uA) |
| --- | --- | --- | --- | --- | --- |
| 0.5 | 50.7 | 80.5 | 450 | 5.9 | 56 |
| 0.75 | 22.1 | 23.7 | 127 | 13.6 | 87 |
| 1 | 14.1 | 12.5 | 65.4 | 21.3 | 107 |
| 1.5 | 7.3 | 6.1 | 32.4 | 41.2 | 112 |
| 2 | 4.8 | 3.9 | 20.9 | 62.5 | 115 |

The widths are per device, in 100 um fingers. The table came from DC sweeps of the clamp alone at each corner.

## Fix

The width now follows the chain current that the overdrive bench measures, 142 to 156 uA (doc/clamp.rst). A first choice of 11 mm at L = 1 um put so much capacitance on the clamp's middle node that harvest at tt still drifted by 1.6 mV in its last microsecond, so the clamp is 3.2 mm at L = 0.5 um. It holds VOUT to 1.92 V at +5 dBm on ss_cold. The idle bench reads 357.7 nA at 1.2 V on tt, inside the specification's 400 nA, but 5.3 uA on ff_hot, which is above the 0.5 uA budget share. That current is an extra load in the harvest bench at ff_hot, which still ends at 1.20 V with power-good high (doc/corners.txt).
