OVERT overdrive at +5 dBm, unloaded
.include ../cells/overt_top.spice
.include ../models/coil.spice
.include rf_source.inc
.include rf_macro.inc
.param pav_dbm=5

* Start with the ladder near the clamp level, and power-good high
.ic v(vout)=1.85 v(xdut.xchain.v1)=0.4625 v(xdut.xchain.v2)=0.925 v(xdut.xchain.v3)=1.3875
+ v(xdut.xchain.a1)=0.231 v(xdut.xchain.a2)=0.694 v(xdut.xchain.a3)=1.156 v(xdut.xchain.a4)=1.619
+ v(xdut.pg_v)=1.85 v(xdut.pgb_v)=0 v(xdut.xshifter.a)=0 v(xdut.xshifter.b)={tester_v} v(pg)={tester_v} v(pgv)=1.85

.save v(xdut.xchain.a4) v(xdut.xchain.v3) @m.xdut.xclamp.xstack.xupper.msky130_fd_pr__pfet_01v8[id]
.tran {1/(48*carrier)} 8u 0 {1/(48*carrier)}
.control
set num_threads=1
run
let loadcurrent = 0*v(vout)

* Clamp current and device stress over the last microsecond
let clamp = abs(@m.xdut.xclamp.xstack.xupper.msky130_fd_pr__pfet_01v8[id])
meas tran iclamp_a avg clamp from=7u to=8u
let iclamp_ua = iclamp_a*1e6
print iclamp_ua
meas tran vout_peak_v max v(vout) from=7u to=8u
let across = v(xdut.xchain.a4)-v(xdut.xchain.v3)
meas tran stress_v max across from=7u to=8u
.endc
.include rf_windows.inc
.end
