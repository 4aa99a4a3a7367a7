* RF source
.param pav_dbm=-10
.param emf_peak={sqrt(8*50*1e-3*pwr(10, pav_dbm/10))}
.param carrier=2.45g

* 50 ohm source at the carrier
vsource emf 0 sin(0 {emf_peak} {carrier})
rsource emf rfin 50

* Store 48 points a carrier cycle
.options interp
