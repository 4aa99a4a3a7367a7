OVERT overdrive at +5 dBm, unloaded
.include ../cells/overt_top.spice
.include ../models/coil.spice
.include rf_source.inc
.include rf_macro.inc
.param pav_dbm=5

* Start near the clamp level with power-good high
.include rf_states.inc
.param start_v={overdrive_vout}
.param start_gate={overdrive_gate}
.param pg_start=1
.include rf_start.inc

.save v(xdut.xchain.a4) v(xdut.xchain.v3) @m.xdut.xclamp.xstack.xupper.msky130_fd_pr__pfet_01v8[id]
.include rf_settle_clamp.inc
.include rf_track.inc
.control
let loadcurrent = 0*v(vout)

* Clamp current and device stress over the last microsecond
let from = run_time - 1u
let clamp = abs(@m.xdut.xclamp.xstack.xupper.msky130_fd_pr__pfet_01v8[id])
let iclamp_a = -1
meas tran iclamp_a avg clamp from=$&from to=$&run_time
let iclamp_ua = iclamp_a*1e6
print iclamp_ua
let vout_peak_v = -1
meas tran vout_peak_v max v(vout) from=$&from to=$&run_time
let across = v(xdut.xchain.a4)-v(xdut.xchain.v3)
let stress_v = -1
meas tran stress_v max across from=$&from to=$&run_time
.endc
.include rf_windows.inc
.include cpu_time.inc
.end
