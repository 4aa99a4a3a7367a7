* Clamp current path

.subckt clamp_stack VOUT GATE MID VSS

* Diode stack
* Each pfet sits in its own n-well tied to its source, so neither sees body effect.
xupper MID MID VOUT VOUT sky130_fd_pr__pfet_01v8 w=100 l=0.35 m=40 as=29 ad=29 ps=200.58 pd=200.58   $ 4 mm holds 160 uA at 1.81 V slow and cold and still lets VOUT reach 1.05 V at 5 uA fast and hot
xlower FOOT FOOT MID MID sky130_fd_pr__pfet_01v8 w=100 l=0.35 m=40 as=29 ad=29 ps=200.58 pd=200.58   $ same as the upper device

* Series device
xfooter FOOT GATE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 m=10 as=2.9 ad=2.9 ps=20.58 pd=20.58   $ 100 um takes 150 uA at 0.51 to 0.60 V of gate and leaks under 1 nA at 0 V, tt and 70 C

* Estimated wells and wiring
cwellupper VOUT VSS 0.33p   $ upper n-well to substrate, 0.05 fF/um2 and 0.4 fF/um at 1.7 V
cwelllower MID VSS 0.33p    $ lower n-well, on MID
cwvout VOUT VSS 20f
cwmid MID VSS 20f
cwfoot FOOT VSS 10f
cwgate GATE VSS 3f

.ends clamp_stack
