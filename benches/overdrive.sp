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

.save v(xdut.xchain.a4) v(xdut.xchain.v3)
.include rf_settle_clamp.inc
.include rf_track.inc

* Clamp current over the last microsecond
.param clamp_window=1u
.include rf_clamp.inc

* Device stress over the last microsecond
.control
let loadcurrent = 0*v(vout)
let from = run_time - 1u
let vout_peak_v = -100
meas tran vout_peak_v max v(vout) from=$&from to=$&run_time
let across = v(xdut.xchain.a4)-v(xdut.xchain.v3)
let stress_v = -100
meas tran stress_v max across from=$&from to=$&run_time
if vout_peak_v < -99 or stress_v < -99
  echo "overdrive: the peak VOUT or the last device's drop could not be measured"
  quit 1
end
.endc
.include rf_windows.inc
.include cpu_time.inc
.end
