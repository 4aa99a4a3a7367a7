* L-section series capacitor
.subckt match RFIN RFC VSS

* Series arm of the high-pass L-section; the shunt coil sits off-core at RFC
xcs RFC RFIN sky130_fd_pr__cap_mim_m3_1 w=9.2 l=9.2   ; 174 fF cancels the net inductance left at RFC

* Bottom plate to substrate (estimated)
cbp RFIN VSS 3f
.ends
