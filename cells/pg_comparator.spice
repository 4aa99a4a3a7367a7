* Power-good comparator

.subckt pg_comparator VOUT TAP VREF IBP PG_V PGB_V VSS

* Bias the tail
* Six units feed the pair, because the decision at 18 mV of overdrive is set by how fast the pair current lifts x from VSS and settles the mirror.
xmp5a cs IBP VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=2 l=5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ bias unit, six give about 56 nA at tt
xmp5b cs IBP VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=2 l=5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ bias unit
xmp5c cs IBP VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=2 l=5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ bias unit
xmp5d cs IBP VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=2 l=5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ bias unit
xmp5e cs IBP VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=2 l=5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ bias unit
xmp5f cs IBP VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=2 l=5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ bias unit

* Compare the tap with VREF
xmp1 d1 TAP cs cs sky130_fd_pr__pfet_01v8_lvt w=10 l=6 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ 60 um2 for offset, wide for weak inversion headroom
xmp2 x VREF cs cs sky130_fd_pr__pfet_01v8_lvt w=10 l=6 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ equal to xmp1

* Mirror the pair current
xmn3 d1 d1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ weak inversion keeps d1 below cs at fs and 70 C, 16 um2 for offset
xmn4 x d1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ equal to xmn3
xmp13 d1 IBP VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ about 1 nA, keeps d1 up while the tap is far above VREF and xmp1 is off

* Amplify onto out2
xmp7a out2 IBP VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=4 l=5 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ two bias units, the only load while PG_V is high, lift out2 before a fast fall leaves the working range
xmp7b out2 IBP sh VOUT sky130_fd_pr__pfet_01v8_lvt w=1 l=5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ half a bias unit, added while PG_V is low
xmp10 sh PG_V VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ switch, minimum size
xmn6 out2 x VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ small gate on x, short for drive against 2.5 bias units

* Clamp x while PG_V is high
* Without it, x rises to cs once the tap is above VREF, cs then follows the tap, and a fast drop of VOUT carries the tap under VREF through the pair's gate and n-well.
xmn12 x x out2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ regular Vt, holds x 0.17 to 0.35 V under cs, off while out2 is high

* Latch out2 as PG_V rises
* A second copy of xmn6 joins as soon as PG_V passes an nfet threshold, so out2 snaps before the level shifter flips at about 0.4 V.
* Without it, out2 can rest at the inverter's threshold on a slow ramp, and the dip of VOUT and the tap while the hysteresis switch closes sends PG back for 0.3 us.
xmn11 out2 PG_V n7 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ enable, minimum size
xmn7 n7 x VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ equal to xmn6, lowers the trip on x once PG_V is high

* Restore rail-to-rail levels
xmp8 PG_V out2 VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ 0.5 um keeps out2 light and still limits shoot-through
xmn8 PG_V out2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ equal to xmp8
xmp9 PGB_V PG_V VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ lvt so PGB_V still switches at VOUT 0.65 V
xmn9 PGB_V PG_V VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ lvt so PGB_V still switches at VOUT 0.65 V

c1 x VSS 2f $ estimated wire load
c2 out2 VSS 2f $ estimated wire load
c3 cs VSS 2f $ estimated wire load of the six tail units

.ends pg_comparator
