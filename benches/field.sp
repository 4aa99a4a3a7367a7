OVERT in the field, -10 dBm into 5 uA with no tester
.include ../cells/overt_top.spice
.include ../models/coil.spice
.include rf_source.inc
.include rf_macro.inc

* No tester: VDDT and IREF at 0 V
.param tester_v=0
.param iref_a=0

.include rf_loaded.inc
.include rf_windows.inc
.end
