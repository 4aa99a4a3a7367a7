OVERT clamp current at VOUT of 1.2 V
.include ../cells/clamp.spice

* Bring VOUT down from above the set point, through a small source resistance
* The clamp conducts fully at 1.85 V, so a path that stayed on after the ramp would show at 1.2 V.
vhold vout_s 0 pwl(0 1.85 20u 1.85 30u 1.2)
rhold vout_s vout 10
xclamp vout vref 0 clamp

* VREF through its source impedance
vreference vref_s 0 0.4
rreference vref_s vref 10k

.ic v(vout)=1.85
.save i(vhold) v(xclamp.gate)
.tran 100n 400u 0 1u
.control
set num_threads=1
run

* Mean current over the last 100 us, and the change from the 100 us before
let drawn = -i(vhold)
let clamp_a = -1
let clamp_early_a = -1
meas tran clamp_a avg drawn from=300u to=400u
meas tran clamp_early_a avg drawn from=200u to=300u
if clamp_a < 0 or clamp_early_a < 0
  echo "clamp_idle: a window could not be measured"
  quit 1
end
let gate_v = -1
meas tran gate_v avg v(xclamp.gate) from=300u to=400u
let clamp_na = clamp_a * 1e9
let clamp_settle_na = (clamp_a - clamp_early_a) * 1e9
print clamp_na clamp_settle_na gate_v
.endc
.include cpu_time.inc
.end
