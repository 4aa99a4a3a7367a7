# Chain input Q and the shunt-coil match

## Seen

Without its estimated parasitics, a four-stage chain of 3 um by 0.3 um devices gave 1.74 V at tt and 1.52 V at ss_cold at -10 dBm into 5 uA. With the p-well islands, coupling-capacitor bottom plates and RFC wiring added, the same chain gave 0.93 V at tt and almost nothing at ss_cold (doc/stages.rst).

## Cause

Each series node a(i) carries about 5 fF of p-well island to the deep n-well and its n-well ring, the coupling capacitor's bottom plate adds about 5 fF on RFC, and the RFC comb about 2.5 fF a stage. That doubles the chain's input capacitance, from about 25 fF to about 65 fF at four stages, and raises its input Q from about 4 to about 10. The chain's input resistance is near 9 kohm, set by the power it takes, so the L-section itself needs a loaded Q near 13. With a Q-15 coil the share of the power that reaches the chain falls from about 0.45 to 0.3. The high loaded Q also makes the match sensitive to the 11 % spread of the MIM capacitance at the slow and fast corners (S11 near -7 dB there).

## Fix

No N, width or length recovered the headline row with the coil in shunt at RFC (three attempts under doc/attempts/). The island capacitance comes with the bulk-drain connection, because every device whose drain is a series node has its body there too, so the match was changed instead. The L-section is now low-pass: the off-core coil runs in series from RFIN to RFC and a small MIM sits in shunt at RFC. The chain's input capacitance becomes most of the shunt arm, so it no longer costs match loss, and wider devices now pay. The stage study with this match chose four stages of 8 um by 0.3 um with 14 um coupling capacitors, whose lowest VOUT over the three corners is above 2 V before the clamp (doc/stages.rst).
