OVERT lowest input power for 1.0 V into 5 uA
.include ../cells/overt_top.spice
.include ../models/coil.spice
.include rf_source.inc
.include rf_macro.inc
.include rf_loaded.inc
.param pav_dbm=-11

* Log the carrier level
.csparam level_dbm={pav_dbm}
.control
echo "available power $&level_dbm dBm"
.endc

* Start at 1.0 V with power-good high
* Power-good starts high because the 5 uA is the power island's, which runs once power-good has
* risen, and at 1.0 V the detector keeps whichever state it is in. The ladder starts at the
* proportions of VOUT that it reaches within 100 ns near 1.0 V (tt and ss_cold alike), so that
* VOUT's drift over the last microsecond is the power balance's and not the ladder's.
.param start_v=1.0
.ic v(vout)={start_v} v(xdut.xchain.v1)={0.274*start_v} v(xdut.xchain.v2)={0.506*start_v} v(xdut.xchain.v3)={0.738*start_v}
+ v(xdut.xchain.a1)={0.158*start_v} v(xdut.xchain.a2)={0.390*start_v} v(xdut.xchain.a3)={0.621*start_v} v(xdut.xchain.a4)={0.853*start_v}
+ v(xdut.pg_v)={start_v} v(xdut.pgb_v)=0 v(xdut.xshifter.a)=0 v(xdut.xshifter.b)={tester_v} v(pg)={tester_v} v(pgv)={start_v}

.include rf_settle.inc
.control
let loadcurrent = i(vload)
.endc
.include rf_windows.inc
.include cpu_time.inc
.end
