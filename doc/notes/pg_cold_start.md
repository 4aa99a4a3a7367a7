# Power-good early on a rise from 0 V

## What was seen
VOUT raised from 0 V with every node at 0 V, through 10 kohm, with the detector alone (the pgstart bench): every case at every corner asserted PG or PGV below 0.94 V. `signoff sim signoff/overt.toml pgstart --corner tt,ss_cold,ff_hot`, run with this bench on the circuit of commit 81a2b56, gave, as the lowest VOUT at which PG (VDDT up) or PGV was above half its supply, over the ten cases of each run (ramps to 1.2 V in 1, 3, 10 and 30 us, and to 0.90 V in 1 us held for 50 us, each with VREF through 10 kohm and stiff):

| VDDT | tt | ss_cold | ff_hot |
|---|---|---|---|
| 0 V (PGV only) | 0.847 V, 6 of 10 cases | 0.872 V, 6 of 10 | 0.793 V, 8 of 10 |
| 1.62 V | 0.608 V, 10 of 10 | 0.815 V, 8 of 10 | 0.600 V, 8 of 10 |
| 1.98 V | 0.718 V, 10 of 10 | 0.814 V, 8 of 10 | 0.693 V, 8 of 10 |

pgdet's only rise from 0 V runs at 1 mV/us, where the bias starts without a step, and the RF benches start VOUT at 0.90 V with power-good low, so no row saw it.

## Cause
Read from the waveforms of the 3 us ramp at tt.

1. Until the bias core starts, the comparator has no tail current and out2 is not driven, so PG_V follows VOUT. The guard's sense node is carried up with VOUT by its own capacitance on a rise of microseconds, so the guard node stays at 0.1 to 0.35 V and pulls nothing down. PG rose at VOUT of 0.61 V, once the level shifter's VOUT hold let go.
2. The bias core's kick starts the bias at VOUT of about 0.7 V. The tail node cs then steps from 0.37 V to 0.76 V within 0.2 us and lifts the tap through the input pfet's gate: the tap went from 0.47 to 0.56 of VOUT and relaxed over about 10 us through the divider's megohms, so the comparator decided "above" as soon as it ran. Before that step the tap already sat at about 0.5 of VOUT, because cs, which floats above it, loads it through the same gate.

## Fix
pg_guard gained a start-up hold. A store of 200 fF is charged by one bias unit (gate on IBP) through 4 Mohm; until it is charged, an lvt inverter drives rdyb high, which pulls PG_V and PGV low with two more lvt pull-downs (equal to the guard's) and holds the tap at 0 V with an lvt nfet. The bias unit passes current only once the bias core runs, the 4 Mohm keeps the kick's microamperes from charging the store within about 0.5 us, so the tail's step happens while the tap is held, and at the running bias current the store takes about 10 us. After release the tap rises from 0 V towards its ratio of VOUT, so the comparator, now biased, first sees VOUT below the threshold. The guard node clears the store, so a rise after VOUT has been under the guard's level starts held again.

After the fix every case met at every corner and VDDT (same command, commit 5076776). On the 1 us ramp to 1.2 V at tt the hold released 1.4 us into the ramp (read from a copy of the deck that saved the hold's nodes). The bench's last run checks that the hold lets go: after the 1 us ramp PGV rose 12.0, 14.5 and 10.4 us into the run at tt, ss_cold and ff_hot, and PG with it where VDDT was up. Ten mismatch samples each at tt and ss_cold, VDDT 1.62 V, also met every case (`signoff sim signoff/overt.toml pgstart --corner tt,ss_cold --at vdd=1.62 --samples 10`), with PGV rising 11.7 to 15.3 us into the 1 us ramp.

The price is the return after a dip under the guard's level: pgdet now reads PG back 16.2, 22.8 and 12.0 us after VOUT returns from 0.5 V to 1.1 V at tt, ss_cold and ff_hot (`signoff sim signoff/overt.toml pgdet --corner tt,ss_cold,ff_hot --samples 0`, the corners' own VDDT), and its hold at 1.1 V before the step to 0.3 V was lengthened from 30 to 60 us. The hold's devices, among them one more res_xhigh_po body, also make each whole-macro RF run about 9 % slower: harvest at tt and 70 C took 568 CPU seconds at commit 81a2b56 and 620 with the hold, run side by side (`signoff sim signoff/overt.toml harvest --corner tt --at temp=70`). The idle current at tt and 0, 25 and 70 C moved from 246.0, 258.2 and 283.3 nA to 246.0, 258.3 and 284.1 nA (`signoff sim signoff/overt.toml idle`). Every pgdet row still met with 20 samples (`signoff sim signoff/overt.toml pgdet`): pg_rise 0.986 to 1.022 V, pg_hysteresis 48.2 mV worst, pg_decision 0.849 us worst, pg_tap_tracking 5.14 % worst.

The whole macro, started from 0 V at -10 dBm into 5 uA at tt with VDDT at 1.8 V (`make macro_start`, outside CI, 13 CPU minutes), passed 0.94 V at 1.64 us, and PG and PGV first rose at 4.52 us with VOUT at 1.65 and 1.63 V; neither was high at any VOUT from 0.05 to 0.94 V.
