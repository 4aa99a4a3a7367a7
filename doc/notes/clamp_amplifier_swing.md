# Clamp amplifier could not drive the series device

## Seen

The first regulator used a five-transistor amplifier, a pfet pair with an nfet mirror, whose output drove the series device's gate. With the lvt pair, VOUT regulated at 1.46 to 1.57 V at ff_hot instead of about 1.75 V. With a standard-threshold pair it regulated, but a wide lvt pair let VOUT reach 2.35 V at 160 uA at ff_hot. Both came from DC sweeps of the clamp alone, fed from a current source at VOUT, in working decks kept outside the project.

## Cause

The pair's inputs sit at 0.4 V, so its tail sits only one pfet gate-source voltage higher. At ff_hot the lvt pair's tail fell to 0.32 V, below the inputs, and the pair ran in triode with 50 mV across it. A five-transistor output cannot rise above the tail either, so a wide pair capped the gate near 0.51 V, short of what the series device needs at 160 uA.

## Fix

The amplifier is a current-mirror amplifier. Its output sources through a pfet mirror from VOUT and sinks through an nfet mirror, so GATE swings from 0 V to VOUT whatever the tail voltage, and VREF at 0 V still turns the series device fully on.
