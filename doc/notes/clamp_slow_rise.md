# Slow rises stalled below the set point

## Seen

At -14 dBm from 1.2 V at tt, VOUT rose at about 0.1 V/us and stopped at 1.64 V, below the set point, with GATE drifting up to 0.28 V. The first boost, a pfet from VOUT whose gate lagged VOUT through 4 Mohm and 1 pF, also drew 4.5 uA during a -10 dBm cold start, about half of what the chain delivers there. Both runs were the turn-on fixture in working decks kept outside the project.

## Cause

The coupling capacitor injects C dV/dt into GATE on every rise, 0.2 to 0.6 uA at 0.1 to 0.3 V/us with 2 pF, while the amplifier's resting sink is a few tens of nanoamps. The lagged pfet boost only woke once VOUT had run 0.4 V ahead of its lag node, so between about 0.05 and 0.3 V/us there was no boost at all, and at faster rises its square law grew without limit.

## Fix

The boost is now a 0.6 pF capacitor from VOUT through 330 kohm into the amplifier's tail. The tail current then follows the slope at every rate, and the sink mirror's gain of 4 makes the sink 1.2 times the coupling current, so GATE stays low below the set point at any slope. The 0.2 us lag keeps the boost small during the 20 ns of a +5 dBm edge, so the coupling still lifts GATE there. At -14 dBm from 1.2 V VOUT then reached the set point with the path still off.
