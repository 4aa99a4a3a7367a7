# PGV high at low VOUT

## What was seen
In the margin runs of the document Headline margin (Results), VOUT fell to 0.50 V at ss_cold and -12 dBm and to 0.24 V at ff_hot and -14 dBm. PG was low at the end of both runs, but PGV read above 0.9 of VOUT. pgdet checked PG and PGV only after steps to 0.85, 0.75 and 0.65 V, where the detector still works.

The same detector, stepped down from 1.0 V with PG high and read 20 to 40 us after each step, left PGV at these levels:

| Step to | tt | ss_cold | ff_hot |
|---|---|---|---|
| 0.8 V | 26 nV | 37 nV | 23 nV |
| 0.6 V | 0.17 uV | 0.52 uV | 0.08 uV |
| 0.5 V | 1.0 uV | 0.579 V | 0.30 uV |
| 0.4 V | 0.480 V | 0.528 V | 1.6 uV |
| 0.3 V | 0.443 V | 0.521 V | 0.344 V |
| 0.2 V | 0.430 V | 0.473 V | 0.336 V |
| 0.1 V | 0.365 V | 0.413 V | 0.302 V |

The 0.5 V and 0.3 V rows come from `signoff sim signoff/overt.toml pgdet --corner tt,ss_cold,ff_hot --samples 0` (the 0.3 V step then started from 1.0 V), the others from `signoff sim signoff/overt.toml pglow --corner tt,ss_cold,ff_hot --at vdd=0,1.62,1.98`, both with the guard taken out of the bench. The pglow figures are those at VDDT 1.62 V, and VDDT at 0 V or 1.98 V moved none of them by more than 1 mV. PGV often stayed above VOUT itself. On the ramp down at 1 V/ms, PGV stayed low at every corner, 1.4 mV or more under 0.1 VOUT from VOUT of 0.9 V down to 0 V.

## Cause
The buffer is built from regular-Vt devices at 0.5 um, to keep its leakage at ff_hot small (note Buffer leakage at ff_hot). From 0.5 V down at ss_cold, 0.4 V down at tt and 0.3 V down at ff_hot their gate drive is too small to move the buffer's inner node within tens of microseconds, so PGV keeps the charge it had before the drop. Near 0.3 V the comparator's own output stage is as slow, because out2 is pulled up by half a bias unit whose gate drive is only VOUT. On a slow ramp both stages switch at the falling threshold of about 0.95 V, where they have headroom, so the charge is stranded only when VOUT falls through their range faster than they can follow, as it did in the margin runs. Nothing in the VOUT domain pulled PGV down, while PG has the level shifter's guard in the VDDT domain.

## Fix
A new block, pg_guard, runs from VOUT alone and pulls PG_V and PGV low whenever VOUT is below its threshold. A regular-Vt pfet with its gate on VSS senses VOUT against 80 Mohm of res_xhigh_po, and an inverter turns the sense node into the guard node, which drives an lvt pull-down on PGV and one on PG_V. Pulling PG_V low also sets PGB_V, so the divider and the level shifter come back in the PG-low state when VOUT recovers.

The sense node sits behind 80 Mohm and 170 fF of the resistor's own body, a time constant of about 14 us, and at VOUT of 0.3 V the guard node and the pull-downs have only nanoamperes to work with. A store therefore keeps VOUT less an lvt diode drop on a 100 fF MIM, and a second pfet drives the guard node from the store whenever the sense node falls below it. After a fast drop the sense node follows VOUT at once (the resistor's body is on VOUT), the store still holds the old level, and the pull-downs get a few tenths of a volt more gate drive than the new VOUT could give them. The inverter's regular-Vt pull-down holds the guard node against the store while VOUT stays high, so a drop that ends above the falling threshold leaves the guard alone.

| Device | Size | Reason |
|---|---|---|
| xmsense | pfet_01v8, 5/0.5 | against 80 Mohm, trips at 0.75 V at 0 C and 0.58 V at 70 C |
| xrsense | res_xhigh_po, 0.35 by 10838 um | forty 2 Mohm units, 15 nA at VOUT of 1.2 V |
| xmup | pfet_01v8_lvt, 0.42/1 | still pulls up at 0.3 V; 1 um keeps its leakage near 1 nA at ff_hot |
| xmdown | nfet_01v8, 0.42/0.5 | holds the guard node against the store while VOUT stays high |
| xmfill | nfet_01v8_lvt diode, 0.42/1 | fills the store, which cannot flow back into VOUT |
| xcstore | cap_mim_m3_1, 7 by 7 um | 100 fF, five times the guard node |
| xmkick | pfet_01v8_lvt, 0.42/1 | drives the guard node from the store, n-well on the store |
| xmpgv, xmpg | nfet_01v8_lvt, 2/0.5 and 1/0.5 | discharge PGV (50 fF) and PG_V at 0.3 V, ss, 0 C |

With the guard, the same runs gave:

| Step to | tt | ss_cold | ff_hot |
|---|---|---|---|
| 0.8 V | 26 nV | 37 nV | 23 nV |
| 0.6 V | 8 nV | 13 nV | 83 nV |
| 0.5 V | 33 nV | 60 nV | 15 nV |
| 0.4 V | 1.6 uV | -1.6 uV | 66 nV |
| 0.3 V | 16 uV | -4.9 uV | 3.8 uV |
| 0.2 V | -59 uV | -16 uV | 22 uV |
| 0.1 V | -0.34 mV | -53 uV | 27 uV |

pglow also reads where the guard lets go on the ramp up and takes over on the ramp down: 0.699 and 0.673 V at tt, 0.773 and 0.732 V at ss_cold, and 0.584 and 0.567 V at ff_hot, all under the falling threshold. On the drop from 1.98 V to 1.0 V the guard node peaked at GUARD_PEAK.

The pg_low_vout row judges the steps to 0.5 V (from 1.0 V) and 0.3 V (from 1.1 V) and the ramp from 0 V to 0.85 V in pgdet, with PGV at most 0.1 VOUT and PG at most 0.1 VDDT 20 to 40 us after each step. In `signoff sim signoff/overt.toml pgdet` (the rows' 20 samples at VDDT 1.62 and 1.98 V at each corner, 120 runs) it held in every run. PGV read at most 0.35 uV after the step to 0.5 V and at most 25 uV after the step to 0.3 V, and every other pgdet row still held:

| Row | tt | ss_cold | ff_hot |
|---|---|---|---|
| pg_rise (V) | 0.981 to 1.014 | 0.981 to 1.015 | 0.979 to 1.012 |
| pg_hysteresis, least (mV) | 49.9 | 49.8 | 48.0 |
| pg_decision (us) | 0.429 to 0.676 | 0.500 to 0.816 | 0.352 to 0.526 |
| pg_tap_tracking, most (%) | 2.84 | 5.23 | 3.35 |

The new devices shift the mismatch draws of the others, so these samples are not the same as those of earlier runs and only the ranges compare. pg_startup and pg_low_after_step held in every run.

IDLE_TEXT

CPU_TEXT
