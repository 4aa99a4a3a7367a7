OVERT in the field, -10 dBm into 5 uA with no tester
.include ../cells/overt_top.spice
.include ../models/coil.spice
.include rf_source.inc
.include rf_macro.inc
.include rf_loaded.inc

* S11 and VOUT need 48 points a carrier cycle (doc/rf_runs.rst)
.param carrier_points=48

* No tester: VDDT and IREF at 0 V
.param tester_v=0
.param iref_a=0

* Rise from 0.90 V with power-good low
.param start_v=0.9
.param pg_start=0
.param start_gate=0
.include rf_start.inc

* Settled run from the recorded state
.include rf_states.inc
.param settle_v={field_vout}
.param settle_gate={field_gate}

* Power-good for the power island, half the starting VOUT
.csparam rise_level=0.45
.control
set rise_node = pgv
.endc

.include rf_rise.inc
.include rf_track.inc
.include rf_windows.inc
.include cpu_time.inc
.end
