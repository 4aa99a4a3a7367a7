* Power-good level shifter

.subckt level_shifter PG_V PGB_V VOUT VDDT PG VSS

* Hold the state in the tester domain
* Keep the regular-Vt loads at 15 um or shorter, because the slow model stops with a negative Pclm at 0 C for 20 um.
xmp1 a b VDDT VDDT sky130_fd_pr__pfet_01v8 w=0.42 l=15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ weak, so VOUT-domain pull-downs win at VOUT 0.6 V
xmp2 b a VDDT VDDT sky130_fd_pr__pfet_01v8 w=0.42 l=15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ equal to xmp1

* Pull down from the VOUT domain
xmn1 a PG_V VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ beats xmp2 by 3.5 at ss, 0 C, VDDT 1.98 V and VOUT 0.62 V
xmn2 b PGB_V VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ equal to xmn1

* Hold PG low while VOUT is low
xmp3 g VOUT VDDT VDDT sky130_fd_pr__pfet_01v8 w=0.42 l=4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ ratio with xmn3 puts the trip at 0.57 to 0.71 V
xmn3 g VOUT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ regular Vt, so the guard trips late at slow and cold
xmn4 b g VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ presets the latch to PG low, outruns xmp2

* Drive PG
xmp5 o g VDDT VDDT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ twice the width for the series stack
xmp6 PG a o VDDT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ twice the width for the series stack
xmn5 PG a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum, the PG load is about 10 fF
xmn6 PG g VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum, the PG load is about 10 fF

c1 a VSS 2f $ estimated wire load
c2 b VSS 2f $ estimated wire load

.ends level_shifter
