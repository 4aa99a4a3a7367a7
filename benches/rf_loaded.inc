* RF bench with a 5 uA load, started below the rising threshold

* Bench load
vload vout load 0
iload load 0 5u
rload load 0 100meg
.save i(vload)

* Start below every rising threshold with power-good low
* The detector's bias is left to its start-up, since a running point held from one corner
* upsets the comparator at another and latches a false power-good.
.ic v(vout)=0.9 v(xdut.xchain.v1)=0.225 v(xdut.xchain.v2)=0.45 v(xdut.xchain.v3)=0.675
+ v(xdut.xchain.a1)=0.1125 v(xdut.xchain.a2)=0.3375 v(xdut.xchain.a3)=0.5625 v(xdut.xchain.a4)=0.7875
+ v(xdut.pg_v)=0 v(xdut.pgb_v)=0.9 v(xdut.xshifter.a)={tester_v} v(xdut.xshifter.b)=0 v(pg)=0 v(pgv)=0

.tran {1/(48*carrier)} 8u 0 {1/(48*carrier)}
.control
set num_threads=1
run
let loadcurrent = i(vload)
.endc
