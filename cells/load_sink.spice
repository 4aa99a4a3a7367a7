* OVERT 4-bit load sink

.subckt load_sink VOUT IREF CODE0 CODE1 CODE2 CODE3 VDDT VSS

* Reference branch
* The resistor holds IREF, which is also the cascode gate line, 0.24 V above BIAS.
* Every mirror drain then sits near 0.26 V, clear of the mirror's saturation voltage.
xrcas IREF BIAS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=33   $ about 240 kohm, 0.24 V at 1 uA
xmcr BIAS IREF DREF VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ matches a unit cascode
xmr DREF BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ matches a unit mirror

* Each bit switches its cascode gates between IREF and VSS while the mirror gates stay on BIAS.
* Switching the mirror gates instead pulled BIAS down by 0.3 V at the 7 to 8 carry, because their charge comes from the 1 uA reference.

* Bit 0 switch
xinv0p CODE0B CODE0 VDDT VDDT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26   $ minimum, drives switch gates only
xinv0n CODE0B CODE0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42   $ minimum, drives switch gates only
xon0n GATE0 CODE0 IREF VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42   $ minimum, carries gate charge only
xon0p GATE0 CODE0B IREF VDDT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42   $ passes IREF at ss_cold, where the nfet alone is weak
xoff0 GATE0 CODE0B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42   $ minimum, carries gate charge only

* Bit 1 switch
xinv1p CODE1B CODE1 VDDT VDDT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26   $ minimum, drives switch gates only
xinv1n CODE1B CODE1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42   $ minimum, drives switch gates only
xon1n GATE1 CODE1 IREF VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42   $ minimum, carries gate charge only
xon1p GATE1 CODE1B IREF VDDT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42   $ passes IREF at ss_cold, where the nfet alone is weak
xoff1 GATE1 CODE1B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42   $ minimum, carries gate charge only

* Bit 2 switch
xinv2p CODE2B CODE2 VDDT VDDT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26   $ minimum, drives switch gates only
xinv2n CODE2B CODE2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42   $ minimum, drives switch gates only
xon2n GATE2 CODE2 IREF VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42   $ minimum, carries gate charge only
xon2p GATE2 CODE2B IREF VDDT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42   $ passes IREF at ss_cold, where the nfet alone is weak
xoff2 GATE2 CODE2B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42   $ minimum, carries gate charge only

* Bit 3 switch
xinv3p CODE3B CODE3 VDDT VDDT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26   $ minimum, drives switch gates only
xinv3n CODE3B CODE3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42   $ minimum, drives switch gates only
xon3n GATE3 CODE3 IREF VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42   $ minimum, carries gate charge only
xon3p GATE3 CODE3B IREF VDDT sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42   $ passes IREF at ss_cold, where the nfet alone is weak
xoff3 GATE3 CODE3B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42   $ minimum, carries gate charge only

* Bit 0 unit
xc0a VOUT GATE0 D0A VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ weak inversion for a low saturation voltage, small gate charge
xm0a D0A BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ 4 um2 of gate for 2% mismatch at 1 uA

* Bit 1 units
xc1a VOUT GATE1 D1A VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ weak inversion for a low saturation voltage, small gate charge
xm1a D1A BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ 4 um2 of gate for 2% mismatch at 1 uA
xc1b VOUT GATE1 D1B VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ weak inversion for a low saturation voltage, small gate charge
xm1b D1B BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ 4 um2 of gate for 2% mismatch at 1 uA

* Bit 2 units
xc2a VOUT GATE2 D2A VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ weak inversion for a low saturation voltage, small gate charge
xm2a D2A BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ 4 um2 of gate for 2% mismatch at 1 uA
xc2b VOUT GATE2 D2B VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ weak inversion for a low saturation voltage, small gate charge
xm2b D2B BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ 4 um2 of gate for 2% mismatch at 1 uA
xc2c VOUT GATE2 D2C VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ weak inversion for a low saturation voltage, small gate charge
xm2c D2C BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ 4 um2 of gate for 2% mismatch at 1 uA
xc2d VOUT GATE2 D2D VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ weak inversion for a low saturation voltage, small gate charge
xm2d D2D BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ 4 um2 of gate for 2% mismatch at 1 uA

* Bit 3 units
xc3a VOUT GATE3 D3A VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ weak inversion for a low saturation voltage, small gate charge
xm3a D3A BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ 4 um2 of gate for 2% mismatch at 1 uA
xc3b VOUT GATE3 D3B VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ weak inversion for a low saturation voltage, small gate charge
xm3b D3B BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ 4 um2 of gate for 2% mismatch at 1 uA
xc3c VOUT GATE3 D3C VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ weak inversion for a low saturation voltage, small gate charge
xm3c D3C BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ 4 um2 of gate for 2% mismatch at 1 uA
xc3d VOUT GATE3 D3D VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ weak inversion for a low saturation voltage, small gate charge
xm3d D3D BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ 4 um2 of gate for 2% mismatch at 1 uA
xc3e VOUT GATE3 D3E VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ weak inversion for a low saturation voltage, small gate charge
xm3e D3E BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ 4 um2 of gate for 2% mismatch at 1 uA
xc3f VOUT GATE3 D3F VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ weak inversion for a low saturation voltage, small gate charge
xm3f D3F BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ 4 um2 of gate for 2% mismatch at 1 uA
xc3g VOUT GATE3 D3G VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ weak inversion for a low saturation voltage, small gate charge
xm3g D3G BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ 4 um2 of gate for 2% mismatch at 1 uA
xc3h VOUT GATE3 D3H VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ weak inversion for a low saturation voltage, small gate charge
xm3h D3H BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58   $ 4 um2 of gate for 2% mismatch at 1 uA

* Wiring
cwbias BIAS VSS 20f   $ estimated wire load
cwiref IREF VSS 20f   $ estimated wire load
cwgate3 GATE3 VSS 10f   $ estimated wire load
cwvout VOUT VSS 30f   $ estimated wire load

.ends load_sink
