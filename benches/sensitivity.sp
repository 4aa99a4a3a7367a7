OVERT sensitivity at -14 dBm into 5 uA
.include ../cells/overt_top.spice
.include ../models/coil.spice
.include rf_source.inc
.include rf_macro.inc
.include rf_loaded.inc
.param pav_dbm=-14

* Start near the settled VOUT, below ground, since the chain cannot hold 5 uA at -14 dBm
.param start_v=-0.4
.param start_gate=0
.param pg_start=0
.include rf_start.inc

.include rf_settle.inc
.control
let loadcurrent = i(vload)
.endc
.include rf_windows.inc
.include cpu_time.inc
.end
