* OVERT VOUT clamp

.subckt clamp VOUT VSS

* Diode stack
* Each device sits in its own n-well tied to its source, so neither sees body effect.
xupper MID MID VOUT VOUT sky130_fd_pr__pfet_01v8 w=100 l=0.5 m=32 as=29 ad=29 ps=200.58 pd=200.58   $ 3.2 mm takes the chain's 160 uA at 1.93 V slow and cold
xlower VSS VSS MID MID sky130_fd_pr__pfet_01v8 w=100 l=0.5 m=32 as=29 ad=29 ps=200.58 pd=200.58   $ same as the upper device

* Wiring
cwvout VOUT VSS 20f   $ estimated wire load
cwmid MID VSS 20f   $ estimated wire load

.ends clamp
