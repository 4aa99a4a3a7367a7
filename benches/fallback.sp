OVERT clamp with VREF missing
.include ../cells/clamp.spice
.include ../cells/rect_chain.spice
.include ../cells/match.spice
.include ../models/coil.spice
.param pav_dbm=-10
.param emf_peak={sqrt(8*50*1e-3*pwr(10, pav_dbm/10))}
.param carrier=2.45g
.param carrier_points=32
.param start_v=1.0

* Carrier through 50 ohm
vsource emf 0 sin(0 {emf_peak} {carrier})
rsource emf rfin 50

* Rectifier, clamp and a 5 uA load
xcoil rfin rfc coil
xmatch rfin rfc 0 match
xchain rfc vout 0 rect_chain
xclamp vout vref 0 clamp
vload vout load 0
iload load 0 5u
rload load 0 100meg

* VREF held at 0 V through its source impedance
vreference vref_s 0 0
rreference vref_s vref 10k

* Start with the ladder in even steps below the stack's level
.ic v(vout)={start_v} v(xchain.v1)={start_v/4} v(xchain.v2)={start_v/2} v(xchain.v3)={3*start_v/4}
+ v(xchain.a1)={start_v/8} v(xchain.a2)={3*start_v/8} v(xchain.a3)={5*start_v/8} v(xchain.a4)={7*start_v/8}
.save v(vout) v(xclamp.gate) @m.xclamp.xstack.xupper.msky130_fd_pr__pfet_01v8[id]
.tran {1/(carrier_points*carrier)} 3u 0 {1/(carrier_points*carrier)}

.control
set num_threads=1
run

* VOUT and the stack current over the last 200 ns, and the drift from the 200 ns before
let fallback_v = -1
let earlier_v = -1
let stack_a = -1
meas tran fallback_v avg v(vout) from=2.8u to=3u
meas tran earlier_v avg v(vout) from=2.6u to=2.8u
let stack = @m.xclamp.xstack.xupper.msky130_fd_pr__pfet_01v8[id]
meas tran stack_a avg stack from=2.8u to=3u
let gate_v = -1
meas tran gate_v avg v(xclamp.gate) from=2.8u to=3u
let drift_mv = (fallback_v - earlier_v) * 1e3
let stack_ua = stack_a * 1e6
if fallback_v < 0 or earlier_v < 0 or stack_a < 0
  echo "fallback: a window could not be measured"
  quit 1
end

* The stack must carry the chain's spare current with its series device on
if stack_ua < 1
  echo "fallback: the series device is not on (gate $&gate_v V, stack $&stack_ua uA)"
  quit 1
end
if abs(drift_mv) > 2
  echo "fallback: VOUT still moves by $&drift_mv mV in 200 ns"
  quit 1
end
print fallback_v drift_mv stack_ua gate_v
.endc
.include cpu_time.inc
.end
