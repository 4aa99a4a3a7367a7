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

xmsense and xrsense are now 20/0.5 and 20 Mohm, for the fast fall below.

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

## Fast fall
### What was seen
The margin runs were repeated with the guard (`signoff sim signoff/overt.toml margin --corner ff_hot --at pav_dbm=-14.000`, and the same at ss_cold and -12.000). At ff_hot PGV read under 0.2 mV in both read windows, with VOUT at 0.50 V and 0.25 V. At ss_cold, where VOUT falls from 1.0 V by about 0.25 V/us, PGV still read 0.766 V with VOUT at 0.682 V in the window 1 us before the end, and 0.679 V with VOUT at 0.487 V at the end, where PG was already low.

pglow now repeats this fall from a source, at 0.25 V/us from 1.1 V and from 1.98 V down to 0 V, and reads the VOUT at which PGV comes under 0.1 VOUT for good. On the cells of commit 6901362 it gave:

| Run, VDDT 1.62 V | From 1.1 V | From 1.98 V |
|---|---|---|
| tt | 0.612 V, 1.35 us | 0.628 V, 1.29 us |
| ss_cold | 0.183 V, 3.07 us | 0.553 V, 1.59 us |
| ff_hot | 0.764 V, 0.74 us | 0.824 V, 0.50 us |
| tt, 0 C | 0.558 V, 1.57 us | 0.550 V, 1.60 us |
| tt, 70 C | 0.674 V, 1.10 us | 0.712 V, 0.95 us |

Each time is counted from VOUT passing 0.95 V. The runs are `signoff sim signoff/overt.toml pglow --corner tt --at vdd=1.62 -j 1`, the same at ss_cold and ff_hot, and `--corner tt --at vdd=1.62 --at temp=0,70`.

### Cause
Both paths that pull PGV low were too slow for a fall that leaves the comparator's working range within about a microsecond.

- The guard's sense node sat behind 80 Mohm and the 170 fF of the resistor's own body, a time constant of about 14 us. On both falls of pglow it stayed within 0.2 V of VOUT all the way down.
- The comparator's fall decision needed x to come down from cs, where it sat once the tap was above VREF, to about 0.3 V, and then out2 to rise on half a bias unit (about 4 nA). At ss_cold, falling from 1.1 V, x was under 0.3 V at VOUT of 0.81 V, but out2 reached half of VOUT only at 0.58 V (the ss_cold pglow deck of the runs above, run again by hand with the nodes written out).
- Below about 0.86 V at ss_cold the tail has no headroom left (cs within 10 mV of VOUT), and below about 0.6 V the regular-Vt and lvt devices of the output stages need microseconds, so a decision that is late is then stranded.

### Fix
The comparator decides a fall sooner, and the guard's sense node follows VOUT within about 1 us.

| Device | Was | Now | Reason |
|---|---|---|---|
| xmn12 (comparator) | none | nfet_01v8 diode, 0.42/0.5, x to out2 | holds x under cs while PG_V is high, so x has only about 0.3 V to fall (the note Power-good low after a fast drop above the falling threshold) |
| xmp7a | 1/5, half a bias unit | 4/5, two bias units | four times the current to lift out2 once x has fallen |
| xmn6, xmn7 | 0.42/1 | 0.42/0.5 | half the gate load on x, and drive against the larger load |
| xmp8, xmn8 | 0.42/1 | 0.42/0.5 | half the load on out2 |
| xmp13 | none | pfet_01v8_lvt 0.42/10 on IBP into d1 | about 1 nA keeps d1 near 0.3 V while xmp1 is off at high VOUT |
| xmsense (guard) | 5/0.5 | 20/0.5 | the same trip against a quarter of the resistance |
| xrsense | forty 2 Mohm units, 80 Mohm | ten units, 20 Mohm | a sixteenth of the time constant |

xmp13 is needed because the clamp turns xmp1 off while the tap is far above VREF. Without it d1 sank to 0.22 V at VOUT of 1.98 V at ss_cold, and on the fall from 1.98 V PGV came under 0.1 VOUT only at 0.630 V at tt and 0.737 V at ff_hot, against 0.692 V and 0.769 V with it (the pglow decks of the runs below, run by hand without xmp13). Its current moves both thresholds up by about 6 mV.

With these changes the same runs gave:

| Run, VDDT 1.62 V | From 1.1 V | From 1.98 V |
|---|---|---|
| tt | 0.792 V, 0.63 us | 0.692 V, 1.03 us |
| ss_cold | 0.742 V, 0.83 us | 0.680 V, 1.08 us |
| ff_hot | 0.835 V, 0.45 us | 0.769 V, 0.72 us |
| tt, 0 C | 0.779 V, 0.68 us | 0.671 V, 1.11 us |
| tt, 70 C | 0.809 V, 0.56 us | 0.726 V, 0.90 us |

VDDT at 0 and 1.98 V moved no VOUT by more than 3 mV and no time by more than 0.02 us (`signoff sim signoff/overt.toml pglow --corner tt,ss_cold,ff_hot --at vdd=0,1.98 -j 2`). In every run PGV was under 0.1 VOUT from VOUT of 0.671 V down, at most 1.12 us after VOUT passed 0.95 V, and PG was low at the end of both falls. pglow now fails a run in which PGV is over 0.1 VOUT anywhere below VOUT of 0.65 V on either fall. In the ss_cold decks run again by hand, the comparator and the guard acted within 0.05 us of each other on the fall from 1.98 V (PG_V under half of VOUT at 0.684 V, the guard node over it at 0.694 V), and on the fall from 1.1 V the comparator took PG_V low at 0.753 V.

The margin run at ss_cold and -12 dBm (`signoff sim signoff/overt.toml margin --corner ss_cold --at pav_dbm=-12.000 -j 1`) now reads PGV at 0.11 mV with VOUT at 0.671 V in the window 1 us before the end, and at 0.08 mV with VOUT at 0.478 V at the end.

The guard's trip points hardly moved. It lets go on the ramp up at 0.703, 0.773 and 0.591 V at tt, ss_cold and ff_hot, and at tt at 0.763 V at 0 C and 0.598 V at 70 C. It takes over on the 1 V/ms ramp down at 0.697, 0.760 and 0.588 V, and at 0.757 and 0.593 V at 0 and 70 C, closer to the ramp up than before because the sense node now lags less. After the steps of the table above PGV read between -0.32 mV and 15 uV.

In `signoff sim signoff/overt.toml pgdet -j 2` (the rows' 20 samples at VDDT 1.62 and 1.98 V at each corner, 120 runs) every row held:

| Row | tt | ss_cold | ff_hot |
|---|---|---|---|
| pg_rise (V) | 0.9845 to 1.0199 | 0.9842 to 1.0197 | 0.9853 to 1.0203 |
| pg_hysteresis (mV) | 49.8 to 51.7 | 48.7 to 51.1 | 48.2 to 51.4 |
| pg_decision (us) | 0.442 to 0.707 | 0.514 to 0.854 | 0.368 to 0.559 |
| pg_tap_tracking (%) | 2.26 to 2.72 | 4.10 to 5.27 | 2.84 to 3.53 |

pg_startup, pg_low_after_step and pg_low_vout held in every run, with PGV at most 2.1 uV after the step to 0.5 V and 0.19 mV after the step to 0.3 V. The same run on the cells of commit 6901362 gave pg_rise 0.9768 to 1.0136 V, pg_hysteresis 47.8 mV at least and pg_decision 0.346 to 0.805 us. The slowest decision rose from 0.805 to 0.854 us, and the rising threshold moved up by 6.6 mV on average (0.9968 to 1.0034 V), which is xmp13's offset. Without mismatch (`signoff sim signoff/overt.toml pgdet --corner tt --samples 0 -j 1`, and ss_cold and ff_hot) the decision took 0.548, 0.635 and 0.448 us against 0.526, 0.612 and 0.426 us, and the tap's drift after the step to 1.0 V with PG high fell from 6.3 to 6.7 mV to 1.2 mV at most, because cs no longer follows the tap.

The idle current rose by 13 to 16 nA from xmp7a and xmp13 and by 45 nA from the shorter sense resistor. `signoff sim signoff/overt.toml idle --corner tt --at temp=0,25,70 -j 1` gave 246.0, 258.2 and 283.3 nA against 188.4, 199.6 and 222.5 nA before, under the limit of 400 nA, and 201.0, 213.2 and 238.3 nA with the comparator changed and the 80 Mohm guard. A sense resistor of 30 Mohm (against a 13.3 um pfet) would cost about 25 nA instead of 45 nA, but in the ss_cold pglow deck run by hand with it PGV came under 0.1 VOUT only at 0.642 V on the fall from 1.98 V.

In the whole macro, field gave PGV rising 0.429 us into the rise at tt with VOUT at 1.763 V (`signoff sim signoff/overt.toml field --corner tt -j 1`), and harvest at tt gave 1.763 V, pg_ok of 1 and S11 of -25.02 dB (`signoff sim signoff/overt.toml harvest --corner tt --at temp=25 -j 1`). The detector's larger current took 1.4 mV off VOUT, against 1.764 V before.

pgdet's 120 runs took 8.22 CPU minutes against 8.77 on the cells of commit 6901362, run one after the other with two runs at a time on this machine shared with other simulations, so the change adds no CPU time to CI.

### Limits
A fall faster than 0.25 V/us can leave PGV high further down. The comparator cannot decide much below 0.86 V at ss_cold, where its tail runs out of headroom, so there the guard, with its trip at 0.76 V and its sense node's lag of about 1 us, sets how far PGV can lag. A pfet on x that drew the tail current from cs onto out2, switched in by PGB_V while PG_V was high, was tried for a faster out2 as well. It was left out, because PG then chattered at both thresholds: the tt pgdet deck run by hand with it gave 106 edges of PG instead of 14 and a hysteresis of -0.8 mV. Once PG_V falls, the switch takes the pull-up away before x is low enough to hold out2 up.
