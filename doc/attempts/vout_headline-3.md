# vout_headline, attempt 3: L-section centred on the slow corner

## Change

The L-section was designed where the chain holds 5.4 uA into 1.09 V at ss_cold, the corner with the least VOUT, rather than at tt. Wider devices (4 um) and the shortest length (0.15 um) were tried in the same study.

## Run

`python3 tools/stages.py run --only n4_w3_l0.3_c14_mss_cold`, `--only n4_w4_l0.3` and the grid entry n4_w3_l0.15 of `make stages`.

## Figure

Centring the match on ss_cold gave 0.922 V at tt, 0.133 V at ss_cold and 0.317 V at ff_hot. The 4 um devices gave 0.913 V at tt and the 0.15 um devices 0.751 V at tt.

## Analysis

The chain takes about (VOUT + 2N Vd) I from the carrier, where Vd is near 0.6 V for the bulk-drain nfet_01v8_lvt at these currents, so four stages need about 30 uW at 1.0 V and 5.2 uA. Its input resistance near 9 kohm needs an L-section of loaded Q near 13, and the p-well islands, bottom plates and wiring give a chain input Q near 10. With a Q-15 coil only about 0.3 of the available 100 uW reaches the chain, which is why the typical corner ends near 0.94 V. At ss_cold the higher drop and the 11 % shift of the MIM capacitance, which detunes a match of this Q, leave far less. More stages lower the match's Q but multiply the drop, and wider devices lower the drop but raise the chain's Q. The row is out of reach with this chain and match, and stays listed with its best figure.
