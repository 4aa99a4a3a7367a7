OVERT harvest at -10 dBm into 5 uA
.include ../cells/overt_top.spice
.include ../models/coil.spice
.include rf_source.inc
.include rf_macro.inc
.include rf_loaded.inc

* S11 and VOUT need 48 points a carrier cycle (doc/rf_runs.rst)
.param carrier_points=48

* Rise from 0.90 V with power-good low
.param start_v=0.9
.param pg_start=0
.param start_gate=0
.include rf_start.inc

* Settled run from the recorded state
.include rf_states.inc
.param settle_v={harvest_vout}
.param settle_gate={harvest_gate}

* Power-good in the test domain
.csparam rise_level={tester_v/2}
.control
set rise_node = pg
.endc

.save @m.xdut.xclamp.xstack.xupper.msky130_fd_pr__pfet_01v8[id]
.include rf_rise.inc
.include rf_track.inc

* Clamp current over the settled run's last 100 ns, the chain's surplus over the load
.control
let from = run_time - 100n
let clamp = abs(@m.xdut.xclamp.xstack.xupper.msky130_fd_pr__pfet_01v8[id])
let iclamp_a = -1
meas tran iclamp_a avg clamp from=$&from to=$&run_time
if iclamp_a < 0
  echo "harvest: the clamp current could not be measured"
  quit 1
end
let iclamp_ua = iclamp_a * 1e6
print iclamp_ua
.endc
.include rf_windows.inc
.include cpu_time.inc
.end
