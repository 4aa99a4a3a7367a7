# Negative Pclm in long regular-Vt devices

## What was seen
A sizing run at ss_cold stopped with "Fatal: Pclm = -0.00102272 is not positive". Any run that reports this is voided.

## Cause
The slow corner of the continuous models gives a negative Pclm at 0 C for pfet_01v8 and nfet_01v8 at 0.42 um wide and 20 um long. A pfet_01v8 at 0.42 um by 15 um, a pfet_01v8 at 1 um by 20 um and the lvt devices up to 30 um long were clean at ss_cold, tt and ff_hot.

## Fix
The level shifter loads use 15 um. If you need a weaker regular-Vt device, stack two instead of drawing one longer than 15 um, and check the log for "Fatal" at ss_cold.
