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

.ic v(vout)=1.2 v(xdut.xchain.v1)=0.3 v(xdut.xchain.v2)=0.6 v(xdut.xchain.v3)=0.9
+ v(xdut.xchain.a1)=0.15 v(xdut.xchain.a2)=0.45 v(xdut.xchain.a3)=0.75 v(xdut.xchain.a4)=1.05
+ v(xdut.pg_v)=1.2 v(xdut.pgb_v)=0 v(xdut.xshifter.a)=0 v(xdut.xshifter.b)={tester_v} v(pg)={tester_v} v(pgv)=1.2

.tran {1/(48*carrier)} 8u 0 {1/(48*carrier)}
.control
set num_threads=1
run
let loadcurrent = i(vload)
.endc
.include rf_windows.inc
.end
