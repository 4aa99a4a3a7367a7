# Divider ratio wrong at the loop's frequencies

## Seen

With 0.2 pF and 0.65 pF across the divider's segments, the tap followed a fast rise of VOUT at a ratio of 0.205 instead of 0.2286, and after a +5 dBm turn-on VOUT sat near 1.80 V, drifting back over about 10 us. An AC sweep of the clamp alone showed the ratio 5% off between 10 kHz and 10 MHz, and the ratio moved by 4% between MIMs of 10.4 and 10.8 um.

## Cause

Each res_xhigh_po body carries its poly to substrate capacitance, half at each end. For the 44 Mohm top segment that is about 100 fF at the tap, as large as a fifth of the compensation, and spread unevenly over frequency.

## Fix

The compensation uses 1 pF across the top segment and 3.5 pF across the bottom, so the poly is a small part of each. The AC ratio then stays within 1% of the DC ratio from 1 kHz to 1 GHz at VOUT of 1.3 V.
