OVERT conversion efficiency at -5 dBm
.include ../cells/overt_top.spice
.include ../models/coil.spice
.include rf_source.inc
.include rf_macro.inc
.param pav_dbm=-5
.param rload=150k

* Resistive bench load
vload vout load 0
rload load 0 {rload}
.save i(vload)

.ic v(vout)=1.5 v(xdut.xchain.v1)=0.375 v(xdut.xchain.v2)=0.75 v(xdut.xchain.v3)=1.125
+ v(xdut.xchain.a1)=0.1875 v(xdut.xchain.a2)=0.5625 v(xdut.xchain.a3)=0.9375 v(xdut.xchain.a4)=1.3125
+ v(xdut.ibp)=1.11 v(xdut.xbias.n1)=0.33 v(xdut.xbias.ns)=0.04
+ v(xdut.pg_v)=1.5 v(xdut.pgb_v)=0 v(xdut.xshifter.a)=0 v(xdut.xshifter.b)={tester_v} v(pg)={tester_v} v(pgv)=1.5

.tran {1/(48*carrier)} 8u 0 {1/(48*carrier)}
.control
set num_threads=1
run
let loadcurrent = i(vload)
.endc
.include rf_windows.inc
.end
