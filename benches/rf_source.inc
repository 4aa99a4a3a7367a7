* RF source
.param pav_dbm=-10
.param emf_peak={sqrt(8*50*1e-3*pwr(10, pav_dbm/10))}
.csparam emf_peak={emf_peak}
.param carrier=2.45g

* 50 ohm source at the carrier
vsource emf 0 sin(0 {emf_peak} {carrier})
rsource emf rfin 50

* Time step and run length, from the recorded comparison in doc/rf_runs.rst; harvest and field store 48 points a cycle
* The output step equals the largest internal step, because interpolating onto a finer grid gives garbage.
.param carrier_points=32
.param run_time=2u
.csparam step={1/(carrier_points*carrier)}
.csparam run_time={run_time}
.options interp
