OVERT harvest at -10 dBm into 5 uA
.include ../cells/overt_top.spice
.include ../models/coil.spice
.include rf_source.inc
.include rf_macro.inc
.include rf_loaded.inc

* S11 and VOUT need 48 points a carrier cycle (doc/rf_runs.rst)
.param carrier_points=48

* Rise from 0.90 V with power-good low
.param start_v=0.9
.param pg_start=0
.param start_gate=0
.include rf_start.inc

* Settled run from the recorded state
.include rf_states.inc
.param settle_v={harvest_vout}
.param settle_gate={harvest_gate}

* Power-good in the test domain
.csparam rise_level={tester_v/2}
.control
set rise_node = pg
.endc

.include rf_rise.inc
.include rf_track.inc

* Clamp current, the chain's surplus over the load
.param clamp_window=100n
.include rf_clamp.inc
.include rf_windows.inc
.include cpu_time.inc
.end
