# Carrier ripple on the series device's gate moved the set point

## Seen

With 2 pF from VOUT straight to GATE and a 2.45 GHz current of 1.2 mA peak added to the 20 uA feed (51 mV peak to peak on VOUT), the clamp regulated at 1.52, 1.59 and 1.63 V at time steps of 12.5, 5 and 2.5 ps, against 1.668 V without ripple. The run was a working deck of the clamp alone at tt, kept outside the project. A 0 V source in series with the capacitor removed the shift, which marked part of it as numerical. The same deck showed the series device's drain current, as the model reports it, at 235 uA average for 0.36 uA of DC current.

## Cause

GATE is driven by nanoamps, so a rectified or numerically lost nanoamp there moves the amplifier's balance by tens of millivolts. The coupling capacitor passed about 0.8 mA of carrier current into the gate node, where the series device's nonlinear gate charge turned a small part of it into a DC error.

## Fix

A 4.6 kohm res_xhigh_po sits between the coupling capacitor and GATE. With the series device's gate it forms a pole near 250 MHz, well above the loop's highest crossover (115 MHz at 160 uA, ff_hot) and well below the carrier. The same ripple test then gave 1.7721 V at 12.5 ps and 1.7708 V at 5 ps against 1.7700 V without ripple. The benches take the clamp current from the upper stack device, whose reported current agrees with the DC current.
