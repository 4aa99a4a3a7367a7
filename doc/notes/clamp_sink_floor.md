# A degenerated sink kept the series device on

## Seen

To let GATE rest near threshold during a slow rise, the sink mirror was degenerated, 120 kohm under the output and 480 kohm under its diode. The -10 dBm turn-on from 0 V at ss_cold then peaked at 1.87 V instead of 1.96 V, but at +5 dBm VOUT stayed at the stack's level, 1.64 V at tt and 1.41 V at ff_hot, and the loop gain at 160 uA never reached unity. The runs were the turnon and clamploop benches at tt, ss_cold and ff_hot.

## Cause

The adaptive tail current grows with the clamp current, and so does the sink current, so at +5 dBm the degeneration raised the sink's source to near the gate voltage that regulation needs. The amplifier could not pull GATE below it.

## Fix

The degeneration was taken back. The sink's strength below the set point is set instead by the boost capacitor, 1.2 times the coupling current.
