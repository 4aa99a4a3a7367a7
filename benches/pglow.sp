Power-good low-VOUT bench

* Ramp VOUT up and down at 1 V/ms, then step it down from 1.0 V
* The return to 1.1 V after the ramp down is fast and is not judged.
* The drop from 1.98 V to 1.0 V in 1 us stays above the falling threshold, so PG and PGV must stay high and the guard must keep out.
* Each step starts from 1.1 V and 1.0 V with PG high, as in pgdet, and holds its low level for 40 us.
* The two falls at 0.25 V/us, from 1.98 V and from 1.1 V to 0 V, are as fast as VOUT fell in the ss_cold margin run at -12 dBm.
* The rise from 0 V to 1.1 V before the second fall is fast and is not judged.
vsrc src 0 pwl(
+ 0 0 1.1m 1.1 1.2m 1.1 2.3m 0 2.4m 0 2.5m 1.1
+ 2.6m 1.1 2.64m 1.1 2.641m 1.0 2.681m 1.0 2.682m 0.8 2.722m 0.8
+ 2.723m 1.1 2.763m 1.1 2.764m 1.0 2.804m 1.0 2.805m 0.6 2.845m 0.6
+ 2.846m 1.1 2.886m 1.1 2.887m 1.0 2.927m 1.0 2.928m 0.4 2.968m 0.4
+ 2.969m 1.1 3.009m 1.1 3.010m 1.0 3.050m 1.0 3.051m 0.2 3.091m 0.2
+ 3.092m 1.1 3.132m 1.1 3.133m 1.0 3.173m 1.0 3.174m 0.1 3.214m 0.1
+ 3.215m 1.1 3.315m 1.98 3.375m 1.98 3.376m 1.0 3.416m 1.0
+ 3.516m 1.98 3.576m 1.98 3.58392m 0 3.600m 0
+ 3.700m 1.1 3.760m 1.1 3.7644m 0 3.780m 0)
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
option method=gear reltol=1e-4
tran 1u 3.780m

* Check the node range, with VOUT up to 1.98 V
let vddt_v = v(vddt)[0]
let pg_lim = 0.1*vddt_v
let op_ok = 1
if vecmax(v(tap)) > 1 or vecmax(v(ibp)) > 2.1 or vecmax(v(pgv)) > 2.1
  let op_ok = 0
end
echo "node range check: $&op_ok"

* Check PGV on the ramp down, from VOUT of 0.9 V to 0 V
* PG is judged only with VDDT present, and PGV is read to 1 uV.
let low_ok = op_ok
let pgv_fall = -1
let pgv_fall_v = -1
let down_start = -1
let pgv_down_over = 99
let pg_down_max = 99
meas tran pgv_fall when v(pgv)=0.5 fall=1
meas tran pgv_fall_v find v(vout) when v(pgv)=0.5 fall=1
meas tran down_start when v(vout)=0.9 fall=1
let pgv_over = v(pgv) - 0.1*v(vout)
meas tran pgv_down_over max pgv_over from=$&down_start to=2.4m
meas tran pg_down_max max v(pg) from=$&down_start to=2.4m
let pgv_down_over_mv = 1000*pgv_down_over
echo "ramp down: PGV fell at VOUT $&pgv_fall_v V, then over 0.1 VOUT by at most $&pgv_down_over_mv mV, PG peak $&pg_down_max V"
if pgv_fall < 1.2e-3 or down_start < pgv_fall or pgv_down_over > 1e-6
  let low_ok = 0
end
if vddt_v > 1 and pg_down_max > pg_lim
  let low_ok = 0
end

* Read where the guard lets go on the first ramp up and takes over on the ramp down
let guard_off_v = -1
let guard_on_v = -1
let guard_over = v(xguard.guard) - 0.5*v(vout)
meas tran guard_off_v find v(vout) when guard_over=0 fall=1 td=0.1m
meas tran guard_on_v find v(vout) when guard_over=0 rise=1 td=1.2m
echo "guard released at VOUT $&guard_off_v V on the ramp up, took over at $&guard_on_v V on the ramp down"
if guard_off_v < 0.3 or guard_on_v < 0.3 or guard_off_v > 0.85 or guard_on_v > 0.85
  let low_ok = 0
end

* Check PG and PGV high before each step and low 20 to 40 us after it
let pgv_before = -1
let pgv_after = 99
let pg_after = 99
meas tran pgv_before min v(pgv) from=2.661m to=2.681m
meas tran pgv_after max v(pgv) from=2.702m to=2.722m
meas tran pg_after max v(pg) from=2.702m to=2.722m
let pgv_0v8 = pgv_after
echo "step to 0.8 V: PGV before $&pgv_before V, PGV after $&pgv_after V, PG after $&pg_after V"
if pgv_before < 0.9 or pgv_after > 0.08
  let low_ok = 0
end
if vddt_v > 1 and pg_after > pg_lim
  let low_ok = 0
end
let pgv_before = -1
let pgv_after = 99
let pg_after = 99
meas tran pgv_before min v(pgv) from=2.784m to=2.804m
meas tran pgv_after max v(pgv) from=2.825m to=2.845m
meas tran pg_after max v(pg) from=2.825m to=2.845m
let pgv_0v6 = pgv_after
echo "step to 0.6 V: PGV before $&pgv_before V, PGV after $&pgv_after V, PG after $&pg_after V"
if pgv_before < 0.9 or pgv_after > 0.06
  let low_ok = 0
end
if vddt_v > 1 and pg_after > pg_lim
  let low_ok = 0
end
let pgv_before = -1
let pgv_after = 99
let pg_after = 99
meas tran pgv_before min v(pgv) from=2.907m to=2.927m
meas tran pgv_after max v(pgv) from=2.948m to=2.968m
meas tran pg_after max v(pg) from=2.948m to=2.968m
let pgv_0v4 = pgv_after
echo "step to 0.4 V: PGV before $&pgv_before V, PGV after $&pgv_after V, PG after $&pg_after V"
if pgv_before < 0.9 or pgv_after > 0.04
  let low_ok = 0
end
if vddt_v > 1 and pg_after > pg_lim
  let low_ok = 0
end
let pgv_before = -1
let pgv_after = 99
let pg_after = 99
meas tran pgv_before min v(pgv) from=3.030m to=3.050m
meas tran pgv_after max v(pgv) from=3.071m to=3.091m
meas tran pg_after max v(pg) from=3.071m to=3.091m
let pgv_0v2 = pgv_after
echo "step to 0.2 V: PGV before $&pgv_before V, PGV after $&pgv_after V, PG after $&pg_after V"
if pgv_before < 0.9 or pgv_after > 0.02
  let low_ok = 0
end
if vddt_v > 1 and pg_after > pg_lim
  let low_ok = 0
end
let pgv_before = -1
let pgv_after = 99
let pg_after = 99
meas tran pgv_before min v(pgv) from=3.153m to=3.173m
meas tran pgv_after max v(pgv) from=3.194m to=3.214m
meas tran pg_after max v(pg) from=3.194m to=3.214m
let pgv_0v1 = pgv_after
echo "step to 0.1 V: PGV before $&pgv_before V, PGV after $&pgv_after V, PG after $&pg_after V"
if pgv_before < 0.9 or pgv_after > 0.01
  let low_ok = 0
end
if vddt_v > 1 and pg_after > pg_lim
  let low_ok = 0
end

* Check that the guard keeps out on a drop that stays above the falling threshold
let drop_before = -1
let guard_peak = 99
let pgv_drop_min = -1
let pg_drop_min = -1
meas tran drop_before min v(pgv) from=3.355m to=3.375m
meas tran guard_peak max v(xguard.guard) from=3.375m to=3.416m
meas tran pgv_drop_min min v(pgv) from=3.376m to=3.416m
meas tran pg_drop_min min v(pg) from=3.376m to=3.416m
let tap_drop_min = -1
meas tran tap_drop_min min v(tap) from=3.376m to=3.416m
let pgv_10us = -1
let pgv_20us = -1
meas tran pgv_10us find v(pgv) at=3.386m
meas tran pgv_20us find v(pgv) at=3.396m
echo "drop from 1.98 V to 1.0 V: PGV before $&drop_before V, guard node peak $&guard_peak V, PGV low point $&pgv_drop_min V, PG low point $&pg_drop_min V, tap low point $&tap_drop_min V, PGV 10 and 20 us after the drop $&pgv_10us V and $&pgv_20us V"
if drop_before < 1.9 or guard_peak > 0.1 or pgv_drop_min < 0.9
  let low_ok = 0
end
if vddt_v > 1 and pg_drop_min < 0.5*vddt_v
  let low_ok = 0
end

* Time PGV on the falls at 0.25 V/us, from 1.98 V and from 1.1 V
* PGV must be under 0.1 VOUT from VOUT of 0.65 V to the end of each hold at 0 V.
let pgv_over = v(pgv) - 0.1*v(vout)
compose fall_from values 1.98 1.1
compose fall_start values 3.576m 3.760m
compose fall_stop values 3.600m 3.780m
compose fall_high values 1.9 1.0
* Preset both cases, because a failed meas keeps the old value.
let fall_pgv_v = 0*vector(2) - 1
let fall_lag_us = 0*vector(2) + 99
let fall_over_mv = 0*vector(2) + 99e3
let k = 0
while k < 2
  let start = fall_start[k]
  let high = fall_high[k]
  let stop = fall_stop[k]
  let before_from = start - 20u
  let end_from = stop - 10u
  let before = -1
  let threshold_t = -1
  let limit_t = -1
  let settle_t = -1
  let over = 99
  let pg_end = 99
  let settle_vout = -1
  meas tran before min v(pgv) from=$&before_from to=$&start
  meas tran threshold_t when v(vout)=0.95 fall=1 td=$&start
  meas tran limit_t when v(vout)=0.65 fall=1 td=$&start
  meas tran settle_t when pgv_over=0 fall=last from=$&start to=$&stop
  meas tran over max pgv_over from=$&limit_t to=$&stop
  meas tran pg_end max v(pg) from=$&end_from to=$&stop
  if settle_t > threshold_t and threshold_t > start
    meas tran settle_vout find v(vout) at=$&settle_t
    let fall_pgv_v[k] = settle_vout
    let fall_lag_us[k] = (settle_t - threshold_t)*1e6
  end
  let fall_over_mv[k] = 1000*over
  let from_v = fall_from[k]
  let pgv_v = fall_pgv_v[k]
  let lag_us = fall_lag_us[k]
  let over_mv = fall_over_mv[k]
  echo "fall from $&from_v V: PGV before $&before V, PGV under 0.1 VOUT from VOUT $&pgv_v V, $&lag_us us after VOUT passed 0.95 V, over 0.1 VOUT by at most $&over_mv mV from 0.65 V down, PG at the end $&pg_end V"
  if before < high or limit_t < threshold_t or pgv_v < 0 or over > 1e-6
    let low_ok = 0
  end
  if vddt_v > 1 and pg_end > pg_lim
    let low_ok = 0
  end
  let k = k + 1
end

print low_ok guard_off_v guard_on_v pgv_fall_v pgv_down_over_mv pgv_0v8 pgv_0v6 pgv_0v4 pgv_0v2 pgv_0v1 guard_peak pgv_drop_min pg_drop_min tap_drop_min pgv_10us pgv_20us
.endc
.include cpu_time.inc
.end
