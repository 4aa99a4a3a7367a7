OVERT harvest at -10 dBm into 5 uA
.include ../cells/overt_top.spice
.include ../models/coil.spice
.include rf_source.inc
.include rf_macro.inc
.include rf_loaded.inc
.include rf_windows.inc
.end
