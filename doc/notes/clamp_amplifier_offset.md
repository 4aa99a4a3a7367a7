# Systematic offset of the clamp amplifier

## Seen

The current-mirror amplifier balanced with its tap 18 to 31 mV below VREF at tt, ss_cold and ff_hot, which put the set point near 1.65 V with a divider ratio of 0.2286. Widening its mirrors to 8 um to keep them in weak inversion at microamps made the output's pfet mirror so slow that VOUT crept up to 1.95 V after a +5 dBm turn-on. These came from DC sweeps and turn-on runs in working decks kept outside the project.

## Cause

The output mirrors see very different drain voltages from their diodes: the pfet output sits about 1.2 V below VOUT against 0.4 V for its diode, and the nfet that feeds the pfet diode sits near VOUT against 0.35 V for its own diode. Drain-induced barrier lowering then gives the source side about 1.4 times the sink side's gain. The wider mirrors put 0.5 pF on the pfet mirror's gate node, which the right branch's fraction of a microamp slewed in about 0.5 us.

## Fix

The mirrors stay at 2/2 um and the divider takes the offset: 22 units over 6, a ratio of 0.214, puts the set point at 1.73 to 1.78 V at 1 uA over the three corners. The offset changes by under 4 mV for an extra microamp of tail current, so the boost leaves the set point in place.
