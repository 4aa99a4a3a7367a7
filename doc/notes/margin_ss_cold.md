# Headline margin at ss_cold under the 1 dB budget

## Seen

`make margin` found that the whole macro holds 1.0 V into 5 uA down to -10.75 dBm at ss_cold and
misses at -11.0 dBm, a margin of 0.75 dB under the specification's -10 dBm (Headline margin,
Results; `signoff sim signoff/overt.toml margin --corner ss_cold --at pav_dbm=-11.000`). The
architecture's budget (OVERT architecture, Budgets) asks for -11 dBm or less at every corner. tt
and ff_hot meet it, with 1.5 and 2.0 dB.

## Cause

At -11 dBm and ss_cold, VOUT fell from 1.0 V to 0.970 V in 2 us and was still falling by 9.0 mV a
microsecond. The chain with match and coil alone gives 1.184 V into 5 uA there (Design review,
R22). The whole macro differs from that chain by the load that the detector, the clamp's amplifier
and the idle sink draw at 1.0 V. How much of the difference each block takes at ss_cold has not
been measured.

## Fix

None yet. The headline still holds at every corner, and the budget miss stands on the open list
(margin_record in signoff/pending).
