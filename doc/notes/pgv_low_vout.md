# PGV high at low VOUT

## What was seen
In the margin runs of the document Headline margin (Results), VOUT fell to 0.50 V at ss_cold and -12 dBm and to 0.24 V at ff_hot and -14 dBm. PG was low at the end of both runs, but PGV read above 0.9 of VOUT. pgdet checked PG and PGV only after steps to 0.85, 0.75 and 0.65 V, where the detector still works.

The same detector, stepped down with PG high and read 20 to 40 us after each step, left PGV at these levels:

| Step to | tt | ss_cold | ff_hot |
|---|---|---|---|
| 0.8 V | 26 nV | 37 nV | 23 nV |
| 0.6 V | 0.17 uV | 0.52 uV | 0.08 uV |
| 0.5 V | 1.0 uV | 0.579 V | 0.30 uV |
| 0.4 V | 0.480 V | 0.528 V | 1.6 uV |
| 0.3 V | 0.443 V | 0.520 V | 0.377 V |
| 0.2 V | 0.430 V | 0.473 V | 0.336 V |
| 0.1 V | 0.365 V | 0.413 V | 0.302 V |

The 0.5 V and 0.3 V rows come from `signoff sim signoff/overt.toml pgdet --corner tt,ss_cold,ff_hot --samples 0`, the others from `signoff sim signoff/overt.toml pglow --corner tt,ss_cold,ff_hot --at vdd=0,1.62,1.98`, both with the guard taken out of the bench. The table gives the runs at the corners' own VDDT for pgdet and at VDDT of 1.62 V for pglow. VDDT at 0 V moved no figure by more than 4 mV. PGV often stayed above VOUT itself. On the ramp down at 1 V/ms PGV stayed low at every corner, at least 1.4 mV under 0.1 VOUT from VOUT of 0.9 V down to 0 V.

## Cause
The buffer is built from regular-Vt devices at 0.5 um, to keep its leakage at ff_hot small (note Buffer leakage at ff_hot). From 0.5 V down at ss_cold, 0.4 V down at tt and 0.3 V down at ff_hot their gate drive is too small to move the buffer's inner node within tens of microseconds, so PGV keeps the charge it had before the drop. Near 0.3 V the comparator's own output stage is as slow, because out2 is pulled up by half a bias unit whose gate drive is only VOUT. On a slow ramp both stages switch at the falling threshold of about 0.95 V, where they have headroom, so the charge is stranded only when VOUT falls through their range faster than they can follow, as it did in the margin runs. Nothing in the VOUT domain pulled PGV down, while PG has the level shifter's guard in the VDDT domain.

## Fix
A new block, pg_guard, runs from VOUT alone. It has three parts.

- A level guard. A regular-Vt pfet with its gate on VSS senses VOUT against 80 Mohm of res_xhigh_po, and an inverter turns the sense node into the guard node, which drives an lvt pull-down on PGV and one on PG_V. Pulling PG_V low also sets PGB_V, so the divider and the level shifter are in the PG-low state when VOUT recovers.
- A store. The sense node sits behind 80 Mohm and 170 fF of the resistor's own body, a time constant of about 14 us, and at VOUT of 0.3 V the guard node and the pull-downs have only nanoamperes to work with. A 100 fF MIM, filled through an lvt diode, holds about 0.3 V under the highest recent VOUT, and a second pfet drives the guard node from it whenever the sense node falls below it. After a fast drop the sense node follows VOUT at once (the resistor's body is on VOUT) while the store still holds the old level, so the pull-downs get a few tenths of a volt more gate drive than the new VOUT could give them. The inverter's regular-Vt pull-down holds the guard node against the store while VOUT stays high, so a drop that ends above the falling threshold leaves the guard alone.
- A follower. An lvt inverter on PG_V drives a third pull-down on PGV, so PGV goes low as soon as the comparator has pulled PG_V low, also where the buffer is too slow.

| Device | Size | Reason |
|---|---|---|
| xmsense | pfet_01v8, 5/0.5 | against 80 Mohm, trips at 0.75 V at 0 C and 0.58 V at 70 C |
| xrsense | res_xhigh_po, 0.35 by 10838 um | forty 2 Mohm units, 15 nA at VOUT of 1.2 V |
| xmup | pfet_01v8_lvt, 0.42/1 | still pulls up at 0.3 V, and 1 um keeps its leakage near 1 nA at ff_hot |
| xmdown | nfet_01v8, 0.42/0.5 | holds the guard node against the store while VOUT stays high |
| xmfill | nfet_01v8_lvt diode, 0.42/1 | fills the store, which cannot flow back into VOUT |
| xcstore | cap_mim_m3_1, 7 by 7 um | 100 fF, five times the guard node |
| xmkick | pfet_01v8_lvt, 0.42/1 | drives the guard node from the store, n-well on the store |
| xmpgv, xmpg | nfet_01v8_lvt, 2/0.5 and 1/0.5 | discharge PGV (50 fF) and PG_V at 0.3 V, ss, 0 C |
| xmfup, xmfdown, xmfollow | pfet_01v8_lvt 0.42/1, nfet_01v8 0.42/0.5, nfet_01v8_lvt 2/0.5 | the follower |

With the guard, the same runs gave:

| Step to | tt | ss_cold | ff_hot |
|---|---|---|---|
| 0.8 V | 2.6 nV | 2.9 nV | 2.8 nV |
| 0.6 V | 4.0 nV | 6.5 nV | 6.1 nV |
| 0.5 V | 17 nV | 34 nV | 7.9 nV |
| 0.4 V | 0.78 uV | -1.5 uV | 34 nV |
| 0.3 V | 8.2 uV | 2.3 uV | 1.8 uV |
| 0.2 V | -33 uV | -15 uV | 10 uV |
| 0.1 V | 0.13 mV | -51 uV | 17 uV |

VDDT at 0 V moved no figure by more than 6 uV. On the ramp down PGV stayed at least 1.56, 0.47 and 0.05 mV under 0.1 VOUT at tt, ss_cold and ff_hot. pglow also reads where the guard node crosses half of VOUT: it lets go on the ramp up at 0.699, 0.773 and 0.584 V and takes over on the ramp down at 0.673, 0.732 and 0.567 V at tt, ss_cold and ff_hot, and at tt at 0.760 and 0.733 V at 0 C and at 0.593 and 0.569 V at 70 C (`signoff sim signoff/overt.toml pglow --corner tt --at temp=0,70`). On a drop from 1.98 V to 1.0 V in 1 us the guard node peaked at 0.2 to 1.6 mV at every corner and temperature of these runs.

The pg_low_vout row judges the ramp from 0 V to 0.85 V and the steps to 0.5 V (from 1.0 V) and to 0.3 V (from 1.1 V) in pgdet, with PGV at most 0.1 VOUT and PG at most 0.1 VDDT 20 to 40 us after each step. In `signoff sim signoff/overt.toml pgdet` (the rows' 20 samples at VDDT 1.62 and 1.98 V at each corner, 120 runs) it held in every run. PGV read at most 0.18 uV after the step to 0.5 V and at most 13 uV after the step to 0.3 V, and every other pgdet row held:

| Row | tt | ss_cold | ff_hot |
|---|---|---|---|
| pg_rise (V) | 0.979 to 1.013 | 0.979 to 1.014 | 0.977 to 1.010 |
| pg_hysteresis, least (mV) | 50.0 | 49.9 | 47.8 |
| pg_decision (us) | 0.422 to 0.664 | 0.493 to 0.805 | 0.346 to 0.518 |
| pg_tap_tracking, most (%) | 2.92 | 5.16 | 3.45 |

The new devices shift the mismatch draws of the others, so these samples are not those of earlier runs and only the ranges compare. pg_startup and pg_low_after_step held in every run. Without mismatch (`--samples 0`) the rising threshold moved by 0.3 mV at most, the falling threshold by 0.1 mV and the decision time by 2 ns. In the nominal runs, with their decks run again to write out the waveforms, PGV crossed half of VOUT 14 times, once for each intended edge of PG.

The guard draws 15 nA at VOUT of 1.2 V. `signoff sim signoff/overt.toml idle --corner tt --at temp=0,25,70` gave 188.4, 199.6 and 222.5 nA against 173.4, 184.6 and 207.3 nA without it, under the limit of 400 nA. clamp_phase_margin gave 65.7, 81.1 and 65.1 degrees at tt, ss_cold and ff_hot (`signoff sim signoff/overt.toml clamploop`), field gave PGV rising 0.431 us into the rise at tt with VOUT at 1.764 V (`signoff sim signoff/overt.toml field --corner tt`), and harvest at tt gave 1.764 V and pg_ok of 1 (`signoff sim signoff/overt.toml harvest --corner tt --at temp=25`).

The added steps and devices cost pgdet CPU time. Run side by side, one run at a time each, on this machine shared with other simulations, the 120 runs of `signoff sim signoff/overt.toml pgdet` took 7.30 CPU minutes before the change and 9.76 after, 34 % more. The increase comes from the 133 us of added steps and from the guard's 12 devices, which every pgdet run now simulates.

## Limits
The margin runs were repeated with the guard (`signoff sim signoff/overt.toml margin --corner ff_hot --at pav_dbm=-14.000`, and the same at ss_cold and -12.000). At ff_hot PGV read under 0.2 mV in both read windows, with VOUT at 0.50 V and 0.25 V. At ss_cold PGV still read 0.68 V at the end, with VOUT at 0.50 V. VOUT falls there by about 0.25 V/us, and the comparator decides the fall only about 1.9 us into the 2 us run, while the level guard lags by its 14 us. The same deck run by hand for 4 us had PGV at 0.37 V with VOUT at 0.28 V and still falling. A fall through the whole working range in a few microseconds is therefore not covered at ss_cold. The guard does not change the comparator's decision time on a fall, which no row specifies.
