* RF run from the starting point, with the clamp's settled state found first where asked
.csparam start_v={start_v}
.csparam start_gate={start_gate}
.csparam pg_start={pg_start}
.control
set num_threads=1
let presettle_v = start_v
let presettle_gate = start_gate
let presettle_pg = pg_start
let presettle_step = step
.endc
.include rf_presettle.inc
.control
if presettle > 0
  alterparam start_v = $&presettle_v
  alterparam start_gate = $&presettle_gate
  alterparam pg_start = $&presettle_pg
  reset
end
tran $&step $&run_time 0 $&step
.endc
