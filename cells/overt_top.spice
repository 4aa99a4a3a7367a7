* OVERT macro
.include clamp.spice

.subckt overt_top RFIN RFC VOUT VSS VREF IREF VDDT PG PGV CODE0 CODE1 CODE2 CODE3

* Rectifier
xmatch RFIN RFC VSS match
xchain RFC VOUT VSS rect_chain
xclamp VOUT VREF VSS clamp

* Power-good detector
xdivider VOUT TAP PGB_V VSS pg_divider
xbias VOUT IBP VSS pg_bias
xcomparator VOUT TAP VREF IBP PG_V PGB_V VSS pg_comparator
xshifter PG_V PGB_V VOUT VDDT PG VSS level_shifter
xbuffer PG_V VOUT PGV VSS pg_buffer
xguard VOUT PG_V PGV TAP IBP VSS pg_guard

* Load sink
xsink VOUT IREF CODE0 CODE1 CODE2 CODE3 VDDT VSS load_sink

* Estimated wire load
cwvout VOUT VSS 30f
cwtap TAP VSS 2f
cwpg PG_V VSS 2f
cwpgb PGB_V VSS 2f
.ends
