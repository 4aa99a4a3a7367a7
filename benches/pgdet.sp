Power-good detector bench

* Ramp and step VOUT
* The last three steps have 1 ns edges, for the decision at 1.09 V (18 mV over the worst allowed threshold at the tap) and for the tap's tracking in both hysteresis states.
* The points 50 ns after the steps to 1.09 V and 1.0 V force a time step where the tap's tracking is read.
* The steps to 0.5 V (from 1.0 V) and 0.3 V (from 1.1 V) end where the comparator and buffer are too slow to pull PG_V and PGV down, so they check the low-VOUT guard.
* VOUT returns to 1.1 V for 60 us between them, because after a stay under the guard's level the detector starts again with its tap held at 0 V, and power-good returns about 20 us later.
vsrc src 0 pwl(
+ 0 0 0.9m 0.9 2.9m 1.1 3.0m 1.1 5.5m 0.85 5.55m 0.85
+ 5.551m 1.1 5.591m 1.1 5.592m 1.0 5.632m 1.0 5.633m 0.85 5.673m 0.85
+ 5.674m 1.1 5.714m 1.1 5.715m 1.0 5.755m 1.0 5.756m 0.75 5.796m 0.75
+ 5.797m 1.1 5.837m 1.1 5.838m 1.0 5.878m 1.0 5.879m 0.65 5.919m 0.65
+ 5.920m 1.2 6.120m 1.2 6.121m 1.09 6.321m 1.09
+ 6.321001m 0.9 6.421m 0.9 6.421001m 1.09 6.42105m 1.09 6.481m 1.09
+ 6.481001m 1.0 6.48105m 1.0 6.521m 1.0
+ 6.522m 0.5 6.562m 0.5 6.563m 1.1 6.623m 1.1 6.624m 0.3 6.664m 0.3)
rsrc src vout 1k

* Supply the reference and the tester domain
vref_src refsrc 0 0.4
rref refsrc vref 10k
vddt vddt 0 {vdd}

* Connect the detector as in the macro
xdiv vout tap pgb_v 0 pg_divider
xbias vout ibp 0 pg_bias
xcmp vout tap vref ibp pg_v pgb_v 0 pg_comparator
xls pg_v pgb_v vout vddt pg 0 level_shifter
xbuf pg_v vout pgv 0 pg_buffer
xguard vout pg_v pgv tap ibp 0 pg_guard

* Load the outputs
cpg pg 0 10f
cpgv pgv 0 50f
cw1 pg_v 0 5f $ estimated wire load
cw2 pgb_v 0 5f $ estimated wire load
cw3 ibp 0 5f $ estimated wire load

* Start the latch with PG low
.ic v(xls.a)={vdd} v(xls.b)=0

.control
set num_threads=1
* Use gear, because with the trapezoidal rule the tap can jump to hundreds of volts as the comparator flips.
* Tighten reltol, because at the default the 1 us steps read the decision at 1.09 V about 0.08 us early.
option method=gear reltol=1e-4
tran 1u 6.664m

* Check the starting point
let vddt_v = v(vddt)[0]
let vh = vddt_v/2
let pg_lim = 0.1*vddt_v
let op_ok = 1
if abs(v(tap)[0]) > 0.05 or abs(v(xbias.ns)[0]) > 0.05 or v(pg)[0] > pg_lim
  let op_ok = 0
end
if vecmax(v(tap)) > 1 or vecmax(v(ibp)) > 1.3 or vecmax(v(pgv)) > 1.3
  let op_ok = 0
end
echo "starting point and node range check: $&op_ok"

* Measure both thresholds
* Preset every measured value, because a failed meas keeps the old one.
let rise_v = -1
let fall_v = -1
let rise_t = -1
let fall_t = -1
meas tran rise_t when v(pg)=$&vh rise=1
meas tran rise_v find v(vout) when v(pg)=$&vh rise=1
meas tran fall_t when v(pg)=$&vh fall=1
meas tran fall_v find v(vout) when v(pg)=$&vh fall=1
let hyst_v = 0
if rise_v > 0 and fall_v > 0 and fall_t > rise_t
  let hyst_v = rise_v - fall_v
end
if op_ok = 0
  let rise_v = 0
  let hyst_v = 0
end

* Check the start-up on the ramp
let bias_v = -1
let pg_early = 99
meas tran bias_v find v(xbias.ns) at=0.9m
meas tran pg_early max v(pg) from=0 to=0.9m
let start_ok = 0
if op_ok = 1 and bias_v > 0.02 and pg_early < pg_lim
  let start_ok = 1
end
echo "bias degeneration at VOUT 0.9 V: $&bias_v V, PG peak below 0.9 V: $&pg_early V"

* Check PG and PGV high before each step and low after it
let low_ok = op_ok
let pg_before = -1
let pgv_before = -1
let pg_after = 99
let pgv_after = 99
meas tran pg_before min v(pg) from=5.612m to=5.632m
meas tran pgv_before min v(pgv) from=5.612m to=5.632m
meas tran pg_after max v(pg) from=5.653m to=5.673m
meas tran pgv_after max v(pgv) from=5.653m to=5.673m
echo "step to 0.85 V: PG before $&pg_before V, PGV before $&pgv_before V, PG after $&pg_after V, PGV after $&pgv_after V"
if pg_before < vh or pgv_before < 0.9 or pg_after > pg_lim or pgv_after > 0.085
  let low_ok = 0
end
let pg_before = -1
let pgv_before = -1
let pg_after = 99
let pgv_after = 99
meas tran pg_before min v(pg) from=5.735m to=5.755m
meas tran pgv_before min v(pgv) from=5.735m to=5.755m
meas tran pg_after max v(pg) from=5.776m to=5.796m
meas tran pgv_after max v(pgv) from=5.776m to=5.796m
echo "step to 0.75 V: PG before $&pg_before V, PGV before $&pgv_before V, PG after $&pg_after V, PGV after $&pgv_after V"
if pg_before < vh or pgv_before < 0.9 or pg_after > pg_lim or pgv_after > 0.075
  let low_ok = 0
end
let pg_before = -1
let pgv_before = -1
let pg_after = 99
let pgv_after = 99
meas tran pg_before min v(pg) from=5.858m to=5.878m
meas tran pgv_before min v(pgv) from=5.858m to=5.878m
meas tran pg_after max v(pg) from=5.899m to=5.919m
meas tran pgv_after max v(pgv) from=5.899m to=5.919m
echo "step to 0.65 V: PG before $&pg_before V, PGV before $&pgv_before V, PG after $&pg_after V, PGV after $&pgv_after V"
if pg_before < vh or pgv_before < 0.9 or pg_after > pg_lim or pgv_after > 0.065
  let low_ok = 0
end

* Read the supply current with power-good asserted
let idd_1v2 = 0
let idd_1v09 = 0
meas tran idd_1v2 avg i(vsrc) from=6.02m to=6.12m
meas tran idd_1v09 avg i(vsrc) from=6.221m to=6.321m
let idd_1v2_na = -1e9*idd_1v2
let idd_1v09_na = -1e9*idd_1v09

* Time the decision from below the falling threshold
* PG must have fallen during the 100 us at 0.9 V, or the step times nothing.
let decision_us = 99
let pg_low_before = 99
let pg_rise_t = -1
meas tran pg_low_before max v(pg) from=6.401m to=6.421m
meas tran pg_rise_t when v(pg)=$&vh rise=1 td=6.421m
if op_ok = 1 and pg_low_before < pg_lim and pg_rise_t > 6.421e-3
  let decision_us = (pg_rise_t - 6.421e-3)*1e6
end
echo "step from 0.9 to 1.09 V: PG before $&pg_low_before V, PG rose after $&decision_us us"

* Compare the tap with its settled ratio 50 ns after each fast step
* Each ratio is read just before its step, so that the divider's mismatch drops out.
let tap_before = -1
let vout_before = -1
let tap_after = -1
let vout_after = -1
meas tran tap_before avg v(tap) from=6.411m to=6.421m
meas tran vout_before avg v(vout) from=6.411m to=6.421m
meas tran tap_after find v(tap) at=6.42105m
meas tran vout_after find v(vout) at=6.42105m
let tap_error_rise_mv = 99
let tap_error_rise_pct = 99
if decision_us < 99 and tap_before > 0 and vout_before > 0.8 and vout_after > 1.05
  let ratio = tap_before/vout_before
  let tap_error_rise_mv = 1000*(tap_after - ratio*vout_after)
  let tap_error_rise_pct = 100*(tap_after - ratio*vout_after)/(ratio*(vout_after - vout_before))
end
let tap_before = -1
let vout_before = -1
let tap_after = -1
let vout_after = -1
let pg_high_min = -1
meas tran tap_before avg v(tap) from=6.471m to=6.481m
meas tran vout_before avg v(vout) from=6.471m to=6.481m
meas tran tap_after find v(tap) at=6.48105m
meas tran vout_after find v(vout) at=6.48105m
meas tran pg_high_min min v(pg) from=6.461m to=6.501m
let tap_error_high_mv = 99
let tap_error_high_pct = 99
if decision_us < 99 and pg_high_min > vh and tap_before > 0 and vout_before > 1.05 and vout_after < 1.02
  let ratio = tap_before/vout_before
  let tap_error_high_mv = 1000*(tap_after - ratio*vout_after)
  let tap_error_high_pct = 100*(tap_after - ratio*vout_after)/(ratio*(vout_after - vout_before))
end
let tap_drift_high_mv = 99
if tap_error_high_mv < 99
  let tap_offset = v(tap) - ratio*v(vout)
  let drift = 1
  meas tran drift min tap_offset from=6.48105m to=6.491m
  if drift < 1
    let tap_drift_high_mv = 1000*drift
  end
end
let tap_error_pct = abs(tap_error_rise_pct)
if abs(tap_error_high_pct) > tap_error_pct
  let tap_error_pct = abs(tap_error_high_pct)
end
echo "tap 50 ns after the step to 1.09 V with PG low: $&tap_error_rise_mv mV, after the step to 1.0 V with PG high: $&tap_error_high_mv mV"

* Check PGV low on the ramp from 0 V to 0.85 V
* Allow 1 uV of reading resolution, because at VOUT of 0 V both sides are zero to within the simulator's tolerance.
let low_vout_ok = op_ok
let ramp_end = -1
let pgv_ramp_over = 99
let pg_ramp_max = 99
meas tran ramp_end when v(vout)=0.85 rise=1
let pgv_over = v(pgv) - 0.1*v(vout)
meas tran pgv_ramp_over max pgv_over from=0 to=$&ramp_end
meas tran pg_ramp_max max v(pg) from=0 to=$&ramp_end
let pgv_ramp_over_mv = 1000*pgv_ramp_over
echo "ramp to 0.85 V: PGV over 0.1 VOUT by at most $&pgv_ramp_over_mv mV, PG peak $&pg_ramp_max V"
if ramp_end < 0.8e-3 or pgv_ramp_over > 1e-6 or pg_ramp_max > pg_lim
  let low_vout_ok = 0
end

* Check PG and PGV low after steps below the comparator's range
let pg_before = -1
let pgv_before = -1
let pg_after = 99
let pgv_after = 99
meas tran pg_before min v(pg) from=6.501m to=6.521m
meas tran pgv_before min v(pgv) from=6.501m to=6.521m
meas tran pg_after max v(pg) from=6.542m to=6.562m
meas tran pgv_after max v(pgv) from=6.542m to=6.562m
let pgv_after_0v5 = pgv_after
* Time the return of PG after VOUT comes back to 1.1 V from 0.5 V
let back_t = -1
meas tran back_t when v(pg)=$&vh rise=1 td=6.563m
let recovery_us = 99
if back_t > 6.563e-3 and back_t < 6.623e-3
  let recovery_us = (back_t - 6.563e-3)*1e6
end
echo "PG back $&recovery_us us after VOUT returned from 0.5 V to 1.1 V"
echo "step to 0.5 V: PG before $&pg_before V, PGV before $&pgv_before V, PG after $&pg_after V, PGV after $&pgv_after V"
if pg_before < vh or pgv_before < 0.9 or pg_after > pg_lim or pgv_after > 0.05
  let low_vout_ok = 0
end
let pg_before = -1
let pgv_before = -1
let pg_after = 99
let pgv_after = 99
meas tran pg_before min v(pg) from=6.603m to=6.623m
meas tran pgv_before min v(pgv) from=6.603m to=6.623m
meas tran pg_after max v(pg) from=6.644m to=6.664m
meas tran pgv_after max v(pgv) from=6.644m to=6.664m
let pgv_after_0v3 = pgv_after
echo "step to 0.3 V: PG before $&pg_before V, PGV before $&pgv_before V, PG after $&pg_after V, PGV after $&pgv_after V"
if pg_before < vh or pgv_before < 0.9 or pg_after > pg_lim or pgv_after > 0.03
  let low_vout_ok = 0
end

print rise_v hyst_v start_ok low_ok idd_1v2_na idd_1v09_na
print low_vout_ok pgv_ramp_over_mv pgv_after_0v5 pgv_after_0v3 recovery_us
print decision_us tap_error_rise_mv tap_error_rise_pct tap_error_high_mv tap_error_high_pct tap_error_pct tap_drift_high_mv
.endc
.include cpu_time.inc
.end
