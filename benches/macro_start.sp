Whole-macro cold start at -10 dBm into 5 uA
* The carrier starts at t = 0 with VOUT, the ladder and the detector at 0 V and VDDT at the corner.
* The run stops 300 ns after PGV has passed 1.0 V, or at 20 us, and checks that neither PG nor PGV rose below 0.94 V.
* It runs outside CI: about 3 CPU minutes a simulated microsecond, 15 minutes at tt.
.include ../cells/overt_top.spice
.include ../models/coil.spice
.include rf_source.inc
.include rf_macro.inc
.include rf_loaded.inc

.param start_v=0
.param pg_start=0
.param start_gate=0
.include rf_start.inc

.control
set num_threads=1
stop when v(pgv) > 1.0
tran $&step 20u 0 $&step
let t_stop = time[length(time) - 1]
if t_stop lt 20u
  let t_more = t_stop + 300n
  stop when time > $&t_more
  resume
end

* Lowest VOUT under 0.94 V with PG (VDDT up) or PGV above half its supply, 0.94 V where none was
* VOUT from 0 to 50 mV is left out, because the carrier's first cycles take it a few millivolts below 0 V,
* where any PGV is above half of VOUT; no gate on VOUT switches there.
let vddt_v = v(vddt)[0]
let under = (v(vout) lt 0.94)*(v(vout) gt 0.05)
let pgv_high = v(pgv) gt 0.5*v(vout)
let pg_high = v(pg) gt 0.5*vddt_v
if vddt_v < 1
  let pg_high = 0*pg_high
end
let bad = under*((pgv_high + pg_high) gt 0)
let bad_v = v(vout) + 10*(1 - bad)
let low_v = vecmin(bad_v)
let n_bad = mean(bad)*length(bad)
if n_bad = 0
  let low_v = 0.94
end

* First rise of each output, and VOUT there
let pgv_t = -1
let pg_t = -1
let pgv_vout = -1
let pg_vout = -1
let pgv_over = v(pgv) - 0.5*v(vout)
meas tran pgv_t when pgv_over=0 rise=last
if pgv_t > 0
  meas tran pgv_vout find v(vout) at=$&pgv_t
end
if vddt_v > 1
  let pg_level = 0.5*vddt_v
  meas tran pg_t when v(pg)=$&pg_level rise=1
  if pg_t > 0
    meas tran pg_vout find v(vout) at=$&pg_t
  end
end
let t_094 = -1
meas tran t_094 when v(vout)=0.94 rise=1
let start_ok = 0
if n_bad = 0 and pgv_t > 0 and pgv_vout > 0.94
  let start_ok = 1
end
let pgv_us = pgv_t*1e6
let pg_us = pg_t*1e6
let t_094_us = t_094*1e6
echo "VOUT first at 0.94 V at $&t_094_us us; PGV rose at $&pgv_us us with VOUT $&pgv_vout V; PG rose at $&pg_us us with VOUT $&pg_vout V"
print start_ok n_bad low_v t_094_us pgv_us pgv_vout pg_us pg_vout
.endc
.include cpu_time.inc
.end
