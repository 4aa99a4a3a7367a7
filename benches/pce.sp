OVERT conversion efficiency at -5 dBm
.include ../cells/overt_top.spice
.include ../models/coil.spice
.include rf_source.inc
.include rf_macro.inc
.param pav_dbm=-5
* The model's optimum load replaces this first choice once the model is built
.param rload=30k

* Resistive bench load
vload vout load 0
rload load 0 {rload}
.save i(vload)

* Start near the settled VOUT with power-good high
.param start_v=0.95
.param start_gate=0
.param pg_start=1
.include rf_start.inc

.include rf_settle.inc
.control
let loadcurrent = i(vload)
.endc
.include rf_windows.inc
.include cpu_time.inc
.end
