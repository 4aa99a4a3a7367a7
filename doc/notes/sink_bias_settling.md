# Load sink bias settling at the 7 to 8 carry

## Seen

In the first load sink, each bit switched its mirror gates between BIAS and VSS. At the 7 to 8 carry, BIAS fell from 0.74 V to 0.41 V when the eight discharged gates of bit 3 were connected to it, and it recovered with a time constant of about 0.4 us. With a 2 us dwell and the second half averaged, code 8 read 0.024 LSB low on the typical corner with no mismatch.

## Cause

All gate charge for the mirrors comes from the 1 uA reference. The recovery is also slowed by the IREF node, where the pin capacitance (1 pF in the testbench) charges through the bias resistor of about 0.2 Mohm.

## Fix

The mirror gates now stay on BIAS, and each bit switches its cascode gates between IREF and VSS instead. The cascodes were reduced to 1 um by 0.5 um, so the switched charge is a small fraction of the mirror gate charge. The dwell was raised to 3 us. On ss_cold, the average of code 8 over its window now lies within about 0.005 LSB of its final value, and the nominal INL and DNL are at most 0.0031 LSB at all three corners.

If you raise the capacitance on IREF, expect a longer tail, because that node is charged through the bias resistor.
