# Power-good low after a fast drop above the falling threshold

## What was seen
In pglow, VOUT drops from 1.98 V to 1.0 V in 1 us, which ends above the falling threshold of about 0.95 V. PG and PGV went low at every corner all the same, and the tap fell to 0.360 to 0.365 V, under VREF. PGV reached -3 to -9 mV, was still low 10 us after the drop at tt and ss_cold, and was back at VOUT 20 us after it at every corner. With the low-VOUT guard taken out of the bench, PG and PGV went low in the same way, so the guard played no part.

| Run, VDDT 1.62 V | Tap low point | PGV low point | PGV 10 us after the drop |
|---|---|---|---|
| tt | 0.3627 V | -3.3 mV | 1.8 nV |
| ss_cold | 0.3645 V | -7.4 mV | 1.9 nV |
| ff_hot | 0.3603 V | -3.1 mV | 0.9998 V |
| tt, 0 C | 0.3627 V | -9.1 mV | 1.7 nV |
| tt, 70 C | 0.3629 V | -2.7 mV | 2.3 nV |

The figures come from `signoff sim signoff/overt.toml pglow --corner tt --at vdd=1.62 -j 1` (and `--corner ss_cold`, `--corner ff_hot`, and `--corner tt --at vdd=1.62 --at temp=0,70`) on the cells of commit 6901362.

## Cause
With VOUT at 1.98 V the tap sits 0.43 V above VREF, so xmp1 carries less than xmp2 and x rises until xmp2 has no drain voltage left. The pair's common source cs is then set by the tap side, at the tap plus one source-gate voltage. In the tt run above, run again by hand with the comparator's nodes written out, cs and x were at 1.236 V and 1.234 V before the drop. During the drop cs followed the tap down and was at 0.80 V when VOUT reached 1.0 V. The pair's n-well is tied to cs, so the gate's charge moved with it, and the gate no longer loaded the tap like the 70 fF to a fixed node for which the divider's capacitors are sized. The capacitive ratio of the divider then carried the tap too far, to 0.372 V at the end of the drop and 0.363 V 0.3 us later, and the divider brought it back only with its 4.9 us. The error is there when the drop ends, so it is not the slow drift of the note Tap drift after a fast step.

## Fix
A regular-Vt nfet, xmn12, is connected as a diode from x to out2 in pg_comparator. While PG_V is high, out2 is near VSS, and xmn12 takes the pair current that xmp2 delivers beyond the mirror, so x stays 0.17 to 0.35 V under cs and xmp2 stays in saturation. cs is then set by VREF, at 0.85 V at tt with VOUT of 1.98 V, and it hardly moves when the tap falls. The gate of xmp1 now charges from a fixed node, like the capacitor it is matched to. On its own the gate takes a little more than the 70 fF of the divider's sizing while the tap is far above cs, so the tap now lags the drop slightly (0.435 V at the end of the drop at tt) and settles onto 0.421 V from above, which keeps PG high. While PG_V is low, out2 is at VOUT and xmn12 is off, so the rising threshold and the decision are left as they were.

With xmn12 the same runs on the present cells gave:

| Run, VDDT 1.62 V | Tap low point | PGV low point | PG low point | Guard node peak |
|---|---|---|---|---|
| tt | 0.4207 V | 0.9998 V | 1.62 V | 1.13 mV |
| ss_cold | 0.4207 V | 0.9997 V | 1.62 V | 0.21 mV |
| ff_hot | 0.4206 V | 0.9997 V | 1.62 V | 1.24 mV |
| tt, 0 C | 0.4207 V | 0.9997 V | 1.62 V | 0.78 mV |
| tt, 70 C | 0.4207 V | 0.9998 V | 1.62 V | 1.62 mV |

At VDDT of 0 and 1.98 V (`signoff sim signoff/overt.toml pglow --corner tt,ss_cold,ff_hot --at vdd=0,1.98 -j 2`) PGV stayed at 0.9997 V or more and the guard node under 1.3 mV. pglow now fails a run in which PGV falls under 0.9 V or, with VDDT present, PG falls under half of VDDT after the drop.

With xmp1 off while the tap is far above VREF, the mirror node d1 now sinks at high VOUT, which slowed the comparator on a later fall until a small keeper was added. The note PGV high at low VOUT describes it, with the other pgdet rows.
