* Detector bias

.subckt pg_bias VOUT IBP VSS

* Mirror the core current
xmp1 IBP IBP VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=2 l=5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ lvt keeps the diode drop low at VOUT 0.6 V, long for match
xmp2 n1 IBP VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=2 l=5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ equal to xmp1 for a 1:1 mirror

* Set the current with a 1:4 pair in weak inversion
xmn1 n1 n1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ unit, wide enough for weak inversion at 11 nA
xmn2a IBP n1 ns VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ one of four units for a ratio of 4
xmn2b IBP n1 ns VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ one of four units for a ratio of 4
xmn2c IBP n1 ns VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ one of four units for a ratio of 4
xmn2d IBP n1 ns VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ one of four units for a ratio of 4

* Degenerate the wide side
xr1 ns VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=542 $ two 2 Mohm units in series, 4 Mohm sets 11 nA

* Kick the core on a rising VOUT
xc1 VOUT st sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF carries the VOUT ramp onto st
xms1 IBP st VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum width, it only pulls the mirror gate down
xms2 st n1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ lvt, so the running core holds st low with n1 near 0.3 V

.ends pg_bias
