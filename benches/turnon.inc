* Turn-on fixture: chain, match, coil and clamp under a switched carrier
.include ../cells/clamp.spice
.include ../cells/rect_chain.spice
.include ../cells/match.spice
.include ../models/coil.spice
.param pav_dbm=5
.param start_v=0
.param emf_peak={sqrt(8*50*1e-3*pwr(10, pav_dbm/10))}
.param carrier=2.45g
.param carrier_points=32
.param t_on=5n
.csparam step={1/(carrier_points*carrier)}

* Carrier switched on by a 1 ns envelope, through 50 ohm
venvelope envelope 0 pwl(0 0 {t_on} 0 {t_on+1n} 1)
bcarrier emf 0 v={emf_peak}*v(envelope)*sin(6.283185307*carrier*time)
rsource emf rfin 50

* Rectifier and clamp, no other load
xcoil rfin rfc coil
xmatch rfin rfc 0 match
xchain rfc vout 0 rect_chain
xclamp vout vref 0 clamp

* VREF through its source impedance
vreference vref_s 0 0.4
rreference vref_s vref 10k

* Start from VOUT at start_v with the ladder in even steps
.ic v(vout)={start_v} v(xchain.v1)={start_v/4} v(xchain.v2)={start_v/2} v(xchain.v3)={3*start_v/4}
+ v(xchain.a1)={start_v/8} v(xchain.a2)={3*start_v/8} v(xchain.a3)={5*start_v/8} v(xchain.a4)={7*start_v/8}
.save v(vout) v(xclamp.gate) @m.xclamp.xstack.xupper.msky130_fd_pr__pfet_01v8[id]

.control
set num_threads=1
setplot $keep
let worst_peak = 0
let worst_settle = 0
let worst_reversals = 0
let cases = 0

* Run each case that the including deck lists
foreach name $cases
  let index = {$keep}.cases
  let power = {$keep}.powers[index]
  let start = {$keep}.starts[index]
  let stop = {$keep}.stops[index]
  alterparam pav_dbm=$&power
  alterparam start_v=$&start
  reset
  echo "turnon: $name, $&power dBm from $&start V for $&stop s"
  tran $&step $&stop 0 $&step

  * Check the start and the end
  let index = {$keep}.cases
  let start = {$keep}.starts[index]
  let begin_v = v(vout)[0]
  if abs(begin_v - start) > 0.05
    echo "turnon: $name started at $&begin_v V"
    quit 1
  end
  let run_end = time[length(time) - 1]
  let last_from = run_end - 100n
  let final_v = -1
  meas tran final_v avg v(vout) from=$&last_from to=$&run_end
  if final_v < 1.6 or final_v > 1.95
    echo "turnon: $name ends at $&final_v V, outside the clamp's regulating range"
    quit 1
  end

  * Peak VOUT, carrier ripple included
  let peak_v = vecmax(v(vout))

  * Average VOUT over 50 ns windows of the last 400 ns, which removes the carrier ripple
  let means = vector(8)
  let k = 0
  while k < 8
    let from = run_end - 400n + k * 50n
    let to = from + 50n
    let mean = -100
    meas tran mean avg v(vout) from=$&from to=$&to
    if mean < -99
      echo "turnon: $name has a 50 ns window that could not be measured"
      quit 1
    end
    let means[k] = mean
    let k = k + 1
  end

  * Spread of the means, and the reversals of their slope beyond 1 mV, which ringing would show
  let settle_mv = (vecmax(means) - vecmin(means)) * 1e3
  let reversals = 0
  let last_sign = 0
  let k = 1
  while k < 8
    let change = means[k] - means[k - 1]
    let sign = (change gt 1m) - (change lt -1m)
    if sign ne 0
      let reversals = reversals + (sign * last_sign lt 0)
      let last_sign = sign
    end
    let k = k + 1
  end

  * Stack current at the end
  let stack = @m.xclamp.xstack.xupper.msky130_fd_pr__pfet_01v8[id]
  let stack_ua = -1
  meas tran stack_ua avg stack from=$&last_from to=$&run_end

  * Report the case
  let peak_{$name}_v = peak_v
  let final_{$name}_v = final_v
  let settle_{$name}_mv = settle_mv
  let reversals_{$name} = reversals
  let stack_{$name}_ua = stack_ua * 1e6
  print peak_{$name}_v final_{$name}_v settle_{$name}_mv reversals_{$name} stack_{$name}_ua
  let previous = {$keep}.worst_peak
  let {$keep}.worst_peak = previous + (peak_v - previous) * (peak_v gt previous)
  let previous = {$keep}.worst_settle
  let {$keep}.worst_settle = previous + (settle_mv - previous) * (settle_mv gt previous)
  let previous = {$keep}.worst_reversals
  let {$keep}.worst_reversals = previous + (reversals - previous) * (reversals gt previous)
  let {$keep}.cases = {$keep}.cases + 1
end
setplot $keep
if cases < length(powers)
  echo "turnon: not every case ran"
  quit 1
end
let peak_v = worst_peak
let settle_mv = worst_settle
let reversals = worst_reversals
print peak_v settle_mv reversals
.endc
