OVERT sensitivity at -14 dBm into 5 uA
.include ../cells/overt_top.spice
.include ../models/coil.spice
.include rf_source.inc
.include rf_macro.inc
.param pav_dbm=-14
.include rf_loaded.inc
.include rf_windows.inc
.end
