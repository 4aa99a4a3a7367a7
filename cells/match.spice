* L-section shunt capacitor
.subckt match RFIN RFC VSS

* Shunt arm of the low-pass L-section; the series coil sits off-core between RFIN and RFC,
* and the chain's own input capacitance makes up the rest of the arm
xcs RFC VSS sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7   ; 17 fF completes the 2.45 GHz match at tt

* Estimated wire load
cwrfin RFIN VSS 5f
.ends
