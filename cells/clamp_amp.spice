* Clamp error amplifier

.subckt clamp_amp VOUT VREF MID GATE VSS

* Couple VOUT into GATE
* The coupling sets the loop's crossover and lifts GATE on an abrupt rise. The series resistor keeps the
* carrier ripple out of GATE, where a rectified nanoamp would move the set point by tens of millivolts.
xcgate VOUT COUPLE sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6   $ 2 pF, seven times the series device's gate, so GATE follows a rise from 1.2 V by 0.87 of it
xrgate COUPLE GATE VSS sky130_fd_pr__res_xhigh_po w=0.69 l=1.5   $ 4.6 kohm, a pole near 250 MHz

* Divide VOUT
* Both segments are drawn as 2 Mohm units (w 0.35, l 271); one body each is simulated.
* The ratio sits below VREF/1.75 V by the amplifier's systematic offset of about -20 mV.
xrtop VOUT TAP VSS sky130_fd_pr__res_xhigh_po w=0.35 l=5960.8   $ 22 units, 44 Mohm
xrbottom TAP VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=1625.7   $ 6 units, 12 Mohm; 21 nA at 1.2 V for the whole divider
xctop VOUT TAP sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2   $ matches the segment's RC with the poly and the pair's gate on TAP
xcbottom TAP VSS sky130_fd_pr__cap_mim_m3_1 w=42 l=42   $ 3.5 pF, so the poly is a small part of either side

* Filter VREF
* The detector's 60 um2 input pair kicks VREF through the bench's 10 kohm on every fast VOUT edge.
xrref VREF REFC VSS sky130_fd_pr__res_xhigh_po w=0.35 l=271   $ one 2 Mohm unit, no DC current
xcref REFC VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50   $ 5 pF, 10 us with xrref, so the pair's own gate moves REFC by under 3 mV

* Bias from VOUT
xmbias BIAS BIAS VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58   $ lvt, so the bias runs from VOUT of about 0.5 V
xrbias BIAS VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=10837.7   $ 40 units, 80 Mohm, about 10 nA at 1.2 V

* Hold GATE low until VOUT can run the amplifier
* Below about 1 V the pair has no headroom, and the coupling capacitor would lift GATE with VOUT.
xmdetect HOLD BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ releases HOLD once BIAS passes a standard threshold
xmholdload HOLD BIAS VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58   $ equal to xmbias, 10 nA of pull-up
xchold VOUT HOLD sky130_fd_pr__cap_mim_m3_1 w=3 l=3   $ 20 fF lifts HOLD with VOUT before the bias runs
xmhold GATE HOLD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42   $ a few uA, far less than the coupling on a +5 dBm edge

* Tail
xmtail TAIL BIAS VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58   $ equal to xmbias, 10 nA at rest
xctail TAIL VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ 0.2 pF keeps the carrier ripple off the pair's sources

* Boost the tail while VOUT rises
* C dV/dt feeds the tail through a 0.2 us lag, so a cold start or a slow rise gets drive in
* proportion, while a +5 dBm edge is over before the boost builds up and lifts GATE first.
xcboost VOUT BOOST sky130_fd_pr__cap_mim_m3_1 w=17.3 l=17.3   $ 0.6 pF, so four times its current just beats the coupling on a rise
xrboost BOOST TAIL VSS sky130_fd_pr__res_xhigh_po w=0.35 l=45   $ 330 kohm

* Follow the stack current
xmadapt TAIL MID VOUT VOUT sky130_fd_pr__pfet_01v8 w=10 l=0.35 m=4 as=2.9 ad=2.9 ps=20.58 pd=20.58   $ mirrors 1/100 of the stack current into the tail

* Compare TAP with REFC
xmleft LEFT TAP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58   $ lvt, so the pair runs from VOUT of about 0.9 V
xmright RIGHT REFC TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58   $ VREF at 0 V takes the whole tail and turns the stack on
xmleftload LEFT LEFT VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58   $ small gate, so the sink follows a boost within 0.1 us
xmrightload RIGHT RIGHT VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58   $ equal to xmleftload

* Drive GATE
xmsink GATE LEFT VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 m=4 as=0.58 ad=0.58 ps=4.58 pd=4.58   $ four units of xmleftload
xmturn PUSH RIGHT VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58   $ equal to xmrightload
xmpush PUSH PUSH VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58   $ small gate, wider mirrors here lagged a turn-on by 0.5 us
xmsource GATE PUSH VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=2 l=2 m=4 as=0.58 ad=0.58 ps=4.58 pd=4.58   $ four units of xmpush

* Estimated wiring
cwtap TAP VSS 3f
cwtail TAIL VSS 3f
cwleft LEFT VSS 2f
cwright RIGHT VSS 2f
cwpush PUSH VSS 2f
cwboost BOOST VSS 2f
cwhold HOLD VSS 2f
cwcouple COUPLE VSS 2f

.ends clamp_amp
