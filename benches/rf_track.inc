* Settled run in 100 ns means
* tools/rf_states.py reads these lines to find each bench's settled VOUT and clamp GATE. The run is on
* an even step, so a mean of the points is the mean over time.
.save v(xdut.xclamp.gate)
.control
let track_points = floor(100n / (time[2] - time[1]) + 0.5)
let track_count = floor(run_time / 100n + 0.5)
let track_vout_all = v(vout)
let track_gate_all = v(xdut.xclamp.gate)
let k = 0
while k < track_count
  let first = k * track_points
  let last = first + track_points - 1
  let track_to = (k + 1) * 100n
  let track_vout = mean(track_vout_all[first,last])
  let track_gate = mean(track_gate_all[first,last])
  echo "track $&track_to $&track_vout $&track_gate"
  let k = k + 1
end
.endc
