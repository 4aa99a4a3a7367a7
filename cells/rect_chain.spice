* Rectifier chain, four stages
.subckt rect_chain RFC VOUT VSS

* Every device ties gate, drain and body, which lowers its threshold in forward
* conduction and raises it in reverse. Each device sits in its own p-well island,
* and all islands share one deep n-well tied to VOUT.

* Stage 1
xcc1 a1 RFC sky130_fd_pr__cap_mim_m3_1 w=14 l=14   ; 400 fF coupling, 20 times the node capacitance
xma1 VSS VSS a1 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.3 ad=2.32 as=2.32 pd=16.6 ps=16.6   ; clamps a1 to VSS; 8 um gives the highest worst-corner VOUT of the stage study
xmb1 a1 a1 v1 a1 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.3 ad=2.32 as=2.32 pd=16.6 ps=16.6   ; peak-detects a1 onto v1; 0.3 um leaks less in reverse than 0.15 um
xcl1 v1 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10   ; 200 fF holds v1 through the cycle

* Stage 2
xcc2 a2 RFC sky130_fd_pr__cap_mim_m3_1 w=14 l=14   ; as stage 1
xma2 v1 v1 a2 v1 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.3 ad=2.32 as=2.32 pd=16.6 ps=16.6   ; as stage 1
xmb2 a2 a2 v2 a2 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.3 ad=2.32 as=2.32 pd=16.6 ps=16.6   ; as stage 1
xcl2 v2 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10   ; as stage 1

* Stage 3
xcc3 a3 RFC sky130_fd_pr__cap_mim_m3_1 w=14 l=14   ; as stage 1
xma3 v2 v2 a3 v2 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.3 ad=2.32 as=2.32 pd=16.6 ps=16.6   ; as stage 1
xmb3 a3 a3 v3 a3 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.3 ad=2.32 as=2.32 pd=16.6 ps=16.6   ; as stage 1
xcl3 v3 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10   ; as stage 1

* Stage 4
xcc4 a4 RFC sky130_fd_pr__cap_mim_m3_1 w=14 l=14   ; as stage 1
xma4 v3 v3 a4 v3 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.3 ad=2.32 as=2.32 pd=16.6 ps=16.6   ; as stage 1
xmb4 a4 a4 VOUT a4 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.3 ad=2.32 as=2.32 pd=16.6 ps=16.6   ; as stage 1
xcl4 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16   ; 510 fF keeps the carrier ripple near 4 mV at 5 uA

* P-well islands to the deep n-well and n-well ring (estimated)
* Each island is 8.7 um by 2.1 um. The junction gives 0.27 fF/um2 and
* 0.28 fF/um of side near 1 V of reverse bias, about 10.8 fF an island.
cpa1 VSS VOUT 10.8f
cpb1 a1 VOUT 10.8f
cpa2 v1 VOUT 10.8f
cpb2 a2 VOUT 10.8f
cpa3 v2 VOUT 10.8f
cpb3 a3 VOUT 10.8f
cpa4 v3 VOUT 10.8f
cpb4 a4 VOUT 10.8f

* Deep n-well to substrate (estimated, 40 um by 30 um)
cdnw VOUT VSS 150f

* Estimated wire load
cwrfc RFC VSS 10f   ; RFC comb to four stages
cbp1 RFC VSS 4.7f   ; coupling cap bottom plates, metal 3 over substrate
cbp2 RFC VSS 4.7f
cbp3 RFC VSS 4.7f
cbp4 RFC VSS 4.7f
cwa1 a1 VSS 1f
cwa2 a2 VSS 1f
cwa3 a3 VSS 1f
cwa4 a4 VSS 1f
cwv1 v1 VSS 2f
cwv2 v2 VSS 2f
cwv3 v3 VSS 2f
.ends
