Power-good start-up bench

* Raise VOUT from 0 V with every node at 0 V, as the chain does on a cold start
* Four ramps reach 1.2 V in 1, 3, 10 and 30 us; -10 dBm brings VOUT to 1.0 V in 1.2 to 2.8 us and stronger inputs faster.
* The fifth case raises VOUT to 0.90 V in 1 us and holds it there for 50 us, inside the detector's range and under its threshold.
* Each case runs with VREF through 10 kohm and from a stiff source.
* A last run of 30 us after the 1 us ramp checks that power-good does rise once the detector runs.
* The 10 kohm source resistance lets the detector's own start-up currents move VOUT, as a weak chain would.
.param tr=1u vtop=1.2 rref_v=10k
vsrc src 0 pwl(0 0 {tr} {vtop})
rsrc src vout 10k

* Supply the reference and the tester domain
vref_src refsrc 0 0.4
rref refsrc vref {rref_v}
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

.control
set num_threads=1
option method=gear reltol=1e-4

* Cases: ramp or rise time, final VOUT, stop time; then the two VREF sources
compose case_tr values 1u 3u 10u 30u 1u
compose case_top values 1.2 1.2 1.2 1.2 0.9
compose case_stop values 2u 4u 11u 31u 51u
compose case_rref values 10k 1m
let n_cases = 0
let n_bad = 0
let n_failed = 0
* Lowest VOUT under 0.94 V at which PG or PGV was high, over every case; 0.94 when none was.
let low_v = 0.94
let j = 0
while j < 2
  let k = 0
  while k < 5
    let tr_k = case_tr[k]
    let top_k = case_top[k]
    let stop_k = case_stop[k]
    let rref_k = case_rref[j]
    alterparam tr = $&tr_k
    alterparam vtop = $&top_k
    alterparam rref_v = $&rref_k
    reset
    tran 10n $&stop_k uic
    let n_cases = n_cases + 1
    * A run that stops short of its end counts as failed.
    let t_end = vecmax(time)
    if t_end < 0.999*stop_k
      let n_failed = n_failed + 1
      echo "case $&k, VREF resistance $&rref_k: run stopped at $&t_end s"
    else
      * Preset the case as failed, because a let that cannot be read keeps the old value or none.
      let case_bad = 1
      let case_low_v = -1
      let pg_max = -1
      let pgv_max = -1
      let under = 0
      let bad = 1
      let bad_v = -1
      let vddt_v = v(vddt)[0]
      let under = v(vout) lt 0.94
      let pgv_high = v(pgv) gt 0.5*v(vout)
      let pg_high = v(pg) gt 0.5*vddt_v
      if vddt_v < 1
        let pg_high = 0*pg_high
      end
      let bad = under*((pgv_high + pg_high) gt 0)
      let bad_v = v(vout) + 10*(1 - bad)
      let case_low_v = vecmin(bad_v)
      let pg_max = vecmax(under*v(pg))
      let pgv_max = vecmax(under*v(pgv))
      let case_bad = vecmax(bad)
      if pg_max < 0 or pgv_max < 0 or case_low_v < 0
        let case_bad = 1
        echo "case $&k, VREF resistance $&rref_k: the figures could not be read"
      end
      if case_bad > 0
        let n_bad = n_bad + 1
        if case_low_v < low_v
          let low_v = case_low_v
        end
        echo "case $&k, ramp $&tr_k s to $&top_k V, VREF resistance $&rref_k: power-good high from VOUT $&case_low_v V; peaks under 0.94 V: PG $&pg_max V, PGV $&pgv_max V"
      else
        echo "case $&k, ramp $&tr_k s to $&top_k V, VREF resistance $&rref_k: power-good low under 0.94 V; peaks there: PG $&pg_max V, PGV $&pgv_max V"
      end
    end
    let k = k + 1
  end
  let j = j + 1
end

* Check that the hold lets go: after the 1 us ramp to 1.2 V, PGV and PG must be high within 30 us
alterparam tr = 1u
alterparam vtop = 1.2
alterparam rref_v = 10k
reset
tran 10n 30u uic
let assert_us = 99
let pgv_end = -1
let pg_end = -1
let end_ok = 0
let t_end = vecmax(time)
if t_end > 29.9e-6
  let pgv_over = v(pgv) - 0.5*v(vout)
  let pgv_t = -1
  meas tran pgv_t when pgv_over=0 rise=last
  meas tran pgv_end find v(pgv) at=29.9u
  meas tran pg_end find v(pg) at=29.9u
  let vddt_v = v(vddt)[0]
  if pgv_t > 1e-6 and pgv_end > 1.1
    let assert_us = pgv_t*1e6
    let end_ok = 1
  end
  if vddt_v > 1 and pg_end < 0.9*vddt_v
    let end_ok = 0
  end
end
echo "1 us ramp to 1.2 V: PGV rose $&assert_us us into the run, PGV $&pgv_end V and PG $&pg_end V at 29.9 us"

let start_ok = 0
if n_cases = 10 and n_bad = 0 and n_failed = 0 and end_ok = 1
  let start_ok = 1
end
print start_ok n_bad n_failed low_v assert_us
.endc
.include cpu_time.inc
.end
