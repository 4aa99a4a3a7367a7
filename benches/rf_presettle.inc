* Settled state found in a first run
* At light load VOUT approaches the clamp's set point with a time constant of several microseconds,
* so a run away from the recorded states of rf_states.inc (a crossing corner, a mismatch sample) can
* ask for presettle 1. It then runs presettle_time from presettle_v and presettle_gate and
* extrapolates VOUT and GATE from 100 ns means at its thirds over one exponential, into the same vectors.
.param presettle=0
.param presettle_time=3u
.csparam presettle={presettle}
.csparam presettle_time={presettle_time}
.save v(xdut.xclamp.gate)
.control
if presettle > 0
  alterparam start_v = $&presettle_v
  alterparam start_gate = $&presettle_gate
  alterparam pg_start = $&presettle_pg
  reset
  tran $&presettle_step $&presettle_time 0 $&presettle_step
  let presettle_points = floor(100n / (time[2] - time[1]) + 0.5)
  let presettle_all_vout = v(vout)
  let presettle_all_gate = v(xdut.xclamp.gate)
  let presettle_vouts = vector(3)
  let presettle_gates = vector(3)
  let k = 0
  while k < 3
    let last = floor((k + 1) * presettle_time / 3 / (time[2] - time[1]) + 0.5)
    let first = last - presettle_points + 1
    let presettle_vouts[k] = mean(presettle_all_vout[first,last])
    let presettle_gates[k] = mean(presettle_all_gate[first,last])
    let k = k + 1
  end
  let presettle_v = presettle_vouts[2]
  let presettle_gate = presettle_gates[2]
  let change = presettle_vouts[2] - presettle_vouts[1]
  let bend = change - (presettle_vouts[1] - presettle_vouts[0])
  if abs(bend) > 10u
    let ratio = change / (presettle_vouts[1] - presettle_vouts[0])
    if ratio > 0
      if ratio < 0.95
        let presettle_v = presettle_vouts[2] - change * change / bend
        let presettle_gate = presettle_gates[2] - (presettle_gates[2] - presettle_gates[1]) * change / bend
      end
    end
  end
  if abs(presettle_v - presettle_vouts[2]) > 0.05
    echo "presettle: the extrapolation of VOUT runs $&presettle_v V from the last mean, too far to trust"
    quit 1
  end
  echo "presettle: VOUT means $&presettle_vouts V and GATE means $&presettle_gates V at the thirds of $&presettle_time s; start at $&presettle_v V and $&presettle_gate V"
end
.endc
