# Clamp too late on an abrupt +5 dBm turn-on

## Seen

The first regulator, with 0.45 pF from VOUT to GATE, a 20 um series device and a MIM boost into the amplifier's tail, peaked at 2.02 V at tt and 2.03 V at ss_cold on a +5 dBm turn-on from 1.2 V, and at 2.11 V from 0 V at tt. VOUT then sat above 1.9 V for microseconds. The runs were the turn-on fixture in working decks kept outside the project.

## Cause

The amplifier sees VOUT through the 0.21 ratio of the divider, so it needs about 0.4 V of VOUT to steer its tail fully, however much boost current the tail carries. The series device needed 0.65 V of gate swing from rest, and the small coupling capacitor gave only 0.8 of each volt of rise after the amplifier had stopped sinking. Once caught, VOUT came back at the speed of a nanoamp integrator.

## Fix

The series device is 100 um wide, which needs 0.51 to 0.60 V of gate for 150 uA, and the coupling capacitor is 2 pF, seven times the device's gate, so GATE follows a rise by 0.87 of it. A +5 dBm edge from the 1.2 V idle point then lifts GATE to conduction by about 1.85 V without waiting for the amplifier, and a mirror of the stack current into the tail speeds the return to the set point. The figures of the turnon bench are in doc/clamp.rst.
