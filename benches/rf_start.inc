* Starting point of an RF run
* The ladder starts in proportion to VOUT, and power-good low (pg_start 0) or high (pg_start 1).
* The clamp's GATE starts at start_gate, since its amplifier needs microseconds to find it.
* The detector's bias is left to its start-up, since a running point held from one corner
* upsets the comparator at another and latches a false power-good.

.ic v(vout)={start_v} v(xdut.xchain.v1)={start_v/4} v(xdut.xchain.v2)={start_v/2} v(xdut.xchain.v3)={3*start_v/4}
+ v(xdut.xchain.a1)={start_v/8} v(xdut.xchain.a2)={3*start_v/8} v(xdut.xchain.a3)={5*start_v/8} v(xdut.xchain.a4)={7*start_v/8}
+ v(xdut.xclamp.gate)={start_gate}
+ v(xdut.pg_v)={pg_start*start_v} v(xdut.pgb_v)={(1-pg_start)*start_v}
+ v(xdut.xshifter.a)={(1-pg_start)*tester_v} v(xdut.xshifter.b)={pg_start*tester_v} v(pg)={pg_start*tester_v} v(pgv)={pg_start*start_v}
