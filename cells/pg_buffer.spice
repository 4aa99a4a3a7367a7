* Power-good buffer

.subckt pg_buffer PG_V VOUT PGV VSS

* Drive PGV from PG_V
xmp1 n PG_V VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ regular Vt and 0.5 um keep leakage at pA when hot
xmn1 n PG_V VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ regular Vt and 0.5 um keep leakage at pA when hot
xmp2 PGV n VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ twice xmn2 for even edges into 50 fF
xmn2 PGV n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum width still gives 0.15 to 0.35 us edges into 50 fF

.ends pg_buffer
