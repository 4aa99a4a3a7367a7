# Chain input Q and the match

## Seen

Without its estimated parasitics, a four-stage chain of 3 um by 0.3 um devices gave 1.74 V at tt and 1.52 V at ss_cold at -10 dBm into 5 uA. With the p-well islands, coupling-capacitor bottom plates and RFC wiring added, the same chain gave 0.93 V at tt and almost nothing at ss_cold (doc/stages.rst).

## Cause

Each series node a(i) carries about 5 fF of p-well island to the deep n-well and its n-well ring, the coupling capacitor's bottom plate adds about 5 fF on RFC, and the RFC comb about 2.5 fF a stage. That doubles the chain's input capacitance, from about 25 fF to about 65 fF at four stages, and raises its input Q from about 4 to about 10. The chain's input resistance is near 9 kohm, set by the power it takes, so the L-section itself needs a loaded Q near 13. With a Q-15 coil the share of the power that reaches the chain falls from about 0.45 to 0.3. The high loaded Q also makes the match sensitive to the 11 % spread of the MIM capacitance at the slow and fast corners (S11 near -7 dB there).

## Fix

None within this topology. The study shows that no N, width or length of the plan recovers the headline row, and the three attempts are recorded under doc/attempts/. The island capacitance comes with the bulk-drain connection, because every device whose drain is a series node has its body there too.
