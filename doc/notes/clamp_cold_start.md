# Clamp loaded the cold start

## Seen

With the coupling capacitor on GATE, a -10 dBm turn-on from 0 V at tt left VOUT at 1.13 V after 1.5 us, with GATE at 0.98 V and the stack conducting. The run was the turn-on fixture of benches/turnon.inc in a working deck kept outside the project.

## Cause

Below about 0.9 V of VOUT the amplifier's pair has no headroom, so nothing held GATE while the coupling capacitor lifted it with VOUT. Once the stack's own level was reached, the stack took the chain's spare current and VOUT stalled there.

## Fix

A hold device pulls GATE to VSS until VOUT can run the amplifier. Its gate, HOLD, follows VOUT through 20 fF and is released by a standard-threshold nfet once the bias node has risen a threshold above VSS. The hold device is a 0.42/2 um lvt nfet, strong enough for a cold start but a few microamps at most, so on a +5 dBm edge the coupling still lifts GATE. The same turn-on then kept the series device off while VOUT rose, and reached the set point after 1.3 us.
