* Power-good rise, then the settled run
* The rise starts VOUT and the ladder at 0.90 V, below every rising threshold, with power-good low,
* and stops once the power-good output (rise_node) has been above rise_level for 200 ns, or at
* rise_limit. It stores 32 points a carrier cycle, which places the power-good edge within
* nanoseconds. The settled run then starts at the settled VOUT and clamp GATE (settle_v, settle_gate)
* with power-good high (settle_pg), so that its windows meet the drift rule within run_time.
.param rise_limit=5u
.param rise_points=32
.csparam rise_step={1/(rise_points*carrier)}
.param settle_pg=1
.csparam rise_limit={rise_limit}
.csparam settle_v={settle_v}
.csparam settle_gate={settle_gate}
.csparam settle_pg={settle_pg}
.save v(xdut.tap) v(vref) v(xdut.pgb_v)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Run the rise
stop when v($rise_node) > $&rise_level
tran $&rise_step $&rise_limit 0 $&rise_step
let rise_end = time[length(time) - 1]
if rise_end lt rise_limit
  let rise_end = rise_end + 200n
  delete all
  stop when time > $&rise_end
  resume
end

* Resample the rise every nanosecond for the tap test
let run_vout = v(vout)
let run_tap = v(xdut.tap)
let run_vref = v(vref)
let run_vpgb = v(xdut.pgb_v)
let run_vpg = v(pg)
let run_vpgv = v(pgv)
let run_vddt = v(vddt)
let run_points = floor(time[length(time) - 1] / 1n) + 1
set run_plot = $curplot
setplot new
let t = vector({$run_plot}.run_points) * 1n
settype time t
setscale t
let vout = interpolate({$run_plot}.run_vout)
let tap = interpolate({$run_plot}.run_tap)
let vref = interpolate({$run_plot}.run_vref)
let vpgb = interpolate({$run_plot}.run_vpgb)
let vpg = interpolate({$run_plot}.run_vpg)
let vpgv = interpolate({$run_plot}.run_vpgv)
let vddt = interpolate({$run_plot}.run_vddt)
wrdata rf_rise.txt vout tap vref vpgb vpg vpgv vddt

* Find the settled state first where the run asks for it
let presettle_v = settle_v
let presettle_gate = settle_gate
let presettle_pg = settle_pg
let presettle_step = rise_step
.endc
.include rf_presettle.inc
.control

* Run the settled part
alterparam start_v = $&presettle_v
alterparam start_gate = $&presettle_gate
alterparam pg_start = $&settle_pg
reset
tran $&step $&run_time 0 $&step
let loadcurrent = i(vload)
.endc
