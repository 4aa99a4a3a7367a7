* Clamp current at the end of the settled run
* The stack current over the last clamp_window, which a failed measure may not leave at its preset.
.save @m.xdut.xclamp.xstack.xupper.msky130_fd_pr__pfet_01v8[id]
.csparam clamp_window={clamp_window}
.control
let clamp_from = run_time - clamp_window
let clamp = abs(@m.xdut.xclamp.xstack.xupper.msky130_fd_pr__pfet_01v8[id])
let iclamp_a = -1
meas tran iclamp_a avg clamp from=$&clamp_from to=$&run_time
if iclamp_a < 0
  echo "clamp: the stack current could not be measured"
  quit 1
end
let iclamp_ua = iclamp_a * 1e6
print iclamp_ua
.endc
